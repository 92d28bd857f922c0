# ==============================================================================
# test_model_fit.py : model fit on responses with known parameters
# ==============================================================================

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import fit    # noqa: E402

FREQ = np.linspace(1e9, 300e9, 300)

# Ports and sections of the size that the transistor runs give at tt
PARAMS   = json.loads((ROOT / "tests" / "cases" / "model_params.json").read_text())
PORTS    = {name: PARAMS[name] for name in ("r_in", "l_in", "c_in", "r_out", "l_out", "c_out", "c_blk")}
SECTIONS = {name: value for name, value in PARAMS.items() if name[0] in "fqab" and name[1:].isdigit()}


def known():
    return PORTS | SECTIONS | {"sv_in": PARAMS["sv_in"], "v_sat": PARAMS["v_sat"]}


# ------------------------------------------------------------------------------
# Rational fit and port impedances
# ------------------------------------------------------------------------------

def test_gain_fit_recovers_s21():
    params = known()
    s21 = fit.s21(params, FREQ)
    found = PORTS | fit.fit_gain(FREQ, s21, PORTS)
    error = 20*np.log10(abs(fit.s21(found, FREQ))/abs(s21))
    band = (FREQ >= 100e9) & (FREQ <= 200e9)
    assert np.max(abs(error[band])) < 0.02

    # The band's poles come back where they were put
    poles = sorted(found[f"f{k}"] for k in range(1, 7))
    for placed in (127e9, 143e9, 176e9, 204e9):
        assert min(abs(pole - placed) for pole in poles) < 0.01*placed


def test_gain_fit_sees_a_factor_of_two_and_a_sign():
    params = known()
    s21 = fit.s21(params, FREQ)
    found = PORTS | fit.fit_gain(FREQ, 2*s21, PORTS)
    at = np.argmin(abs(FREQ - 140e9))
    assert 20*math.log10(abs(fit.s21(found, FREQ)[at])/abs(s21[at])) == pytest.approx(6.02, abs=0.02)

    flipped = PORTS | fit.fit_gain(FREQ, -s21, PORTS)
    assert np.real(fit.s21(flipped, FREQ)[at]/s21[at]) == pytest.approx(-1, abs=0.01)


def test_impedance_fits_recover_ports():
    z_in = fit.input_impedance(PORTS, FREQ)
    s11 = (z_in - 50)/(z_in + 50)
    seen = 1/(1/fit.output_impedance(PORTS, FREQ) + 2j*np.pi*FREQ*fit.C_LOAD)
    s22 = (seen - 100)/(seen + 100)
    found = fit.fit_input(FREQ, s11) | fit.fit_output(FREQ, s22)
    for name, value in PORTS.items():
        assert found[name] == pytest.approx(value, rel=0.01), name


# ------------------------------------------------------------------------------
# Noise, compression and settling
# ------------------------------------------------------------------------------

def test_noise_fit_recovers_source():
    params = known()
    for sv_in in (2e-19, 7e-19):
        nf_db = fit.noise_figure_db(params | {"sv_in": sv_in}, 140e9, 27)
        assert fit.fit_noise(params, nf_db, 27) == pytest.approx(sv_in, rel=1e-6)


def test_noise_below_the_floor_gives_no_source():
    params = known() | {"sv_in": 0.0}
    floor = fit.noise_figure_db(params, 140e9, 27)
    assert fit.fit_noise(params, floor - 0.5, 27) == 0.0


def test_limiter_ratio():
    assert fit.limiter_ratio(1e-4)[0] == pytest.approx(1, abs=1e-6)
    # tanh(x) = x - x^3/3, so the fundamental falls by x^2/4 at small x
    assert fit.limiter_ratio(0.1)[0] == pytest.approx(1 - 0.01/4, rel=1e-4)
    assert fit.limiter_ratio(100)[0] == pytest.approx(4/math.pi/100, rel=0.02)


def test_compression_fit_from_one_level():
    for v_sat in (0.15, 0.3):
        ratio = fit.limiter_ratio(np.array([0.2])/v_sat)
        assert fit.fit_compression([0.2], ratio) == pytest.approx(v_sat, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.fit_compression([], [])


def test_compression_fit_recovers_limit():
    amplitudes = np.array([0.05, 0.1, 0.2, 0.4])
    for v_sat in (0.15, 0.3):
        ratio = fit.limiter_ratio(amplitudes/v_sat)
        assert fit.fit_compression(amplitudes, ratio) == pytest.approx(v_sat, rel=1e-3)


def test_settling_fit_in_both_directions():
    time = np.arange(0, 1.1e-6, 0.1e-9)
    for tau, low, high in ((9e-9, 2e-9, 2e-3), (4e-9, 2e-3, 1e-3)):
        current = np.where(time < 100e-9, low, high - (high - low)*np.exp(-(time - 100e-9)/tau))
        found, start, final = fit.fit_settling(time, current, 100e-9, 300e-9)
        assert found == pytest.approx(tau, rel=0.01)
        assert start == pytest.approx(low) and final == pytest.approx(high, rel=1e-6)


def test_settling_without_a_step_fails():
    time = np.arange(0, 1.1e-6, 0.1e-9)
    with pytest.raises(fit.FitError):
        fit.fit_settling(time, np.full(time.size, 1e-3), 100e-9, 300e-9)


# ------------------------------------------------------------------------------
# Readings of the bench
# ------------------------------------------------------------------------------

def test_fundamental_of_a_known_sine():
    freq = 140e9
    time = np.arange(0, 60/freq, 1/freq/64)
    wave = 0.2*np.sin(2*np.pi*freq*time + 0.3) + 0.05*np.sin(6*np.pi*freq*time) + 0.01
    assert bench.fundamental(time, wave, freq, 10) == pytest.approx(0.2, rel=1e-3)


def test_frequency_must_be_in_the_sweep():
    with pytest.raises(bench.BenchError):
        bench.at_frequency(np.array([139.5e9, 140.5e9]), np.array([1.0, 2.0]), 140e9)


# ------------------------------------------------------------------------------
# Compression records
# ------------------------------------------------------------------------------

def write_record(path, first_cycle, cycles, source=0.05, output=0.2):
    """A record as the decks write it, 64 points a cycle from first_cycle,
    with a harmonic and an offset on the output as the transistors give."""
    freq = 140e9
    time = (first_cycle*64 + np.arange(cycles*64 + 1))/(64*freq)
    wave = 2*np.pi*freq*time
    out = output*np.cos(wave + 0.4) + 0.3*output*np.sin(2*wave) - 0.02
    np.savetxt(path, np.column_stack([time, source*np.sin(wave), time, out]))
    return path


def test_settled_record_of_known_sines(tmp_path):
    path = write_record(tmp_path / "record.txt", bench.SETTLE_CYCLES, 20)
    source, output = bench.read_record(path, bench.SETTLE_CYCLES)
    assert source == pytest.approx(0.05, rel=1e-3)
    assert output == pytest.approx(0.2, rel=1e-3)


def test_record_read_before_settling_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", 0, 60)
    with pytest.raises(bench.BenchError, match="settled"):
        bench.read_record(path, bench.SETTLE_CYCLES)


def test_record_shorter_than_the_read_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", bench.SETTLE_CYCLES + 12, 8)
    with pytest.raises(bench.BenchError, match="fewer than"):
        bench.read_record(path, bench.SETTLE_CYCLES)


def test_unevenly_sampled_record_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", bench.SETTLE_CYCLES, 20)
    table = np.loadtxt(path)
    np.savetxt(path, np.delete(table, -100, axis=0))
    with pytest.raises(bench.BenchError, match="evenly"):
        bench.read_record(path, bench.SETTLE_CYCLES)


def test_record_with_two_time_bases_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", bench.SETTLE_CYCLES, 20)
    table = np.loadtxt(path)
    table[:, 2] *= 1.001
    np.savetxt(path, table)
    with pytest.raises(bench.BenchError, match="time points"):
        bench.read_record(path, bench.SETTLE_CYCLES)


def test_missing_record_fails(tmp_path):
    with pytest.raises(fit.FitError):
        bench.read_record(tmp_path / "absent.txt", bench.SETTLE_CYCLES)


def test_garbled_record_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", bench.SETTLE_CYCLES, 20)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError):
        bench.read_record(path, bench.SETTLE_CYCLES)


# ------------------------------------------------------------------------------
# Missing or garbled output
# ------------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


def test_missing_table_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_table(tmp_path / "absent.txt", 4)


@pytest.mark.parametrize("text", [
    "",
    "1 2 3 4\n",
    "1 2 3 4\n5 6 7\n",
    "1 2 3 4\n5 6 x 8\n",
    "1 2 3 4\n5 6 nan 8\n",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(fit.FitError):
        fit.read_table(write(tmp_path, text), 4)


def test_sweep_out_of_order_fails(tmp_path):
    rows = ["2e9 0 0 2e9 0 0 2e9 0 0", "1e9 0 0 1e9 0 0 1e9 0 0"]
    with pytest.raises(fit.FitError):
        fit.read_sparameters(write(tmp_path, "\n".join(rows) + "\n"))


@pytest.mark.parametrize("text", [
    "other = 1\n",
    "nf_140_db = 7.0\nnf_140_db = 7.1\n",
    "nf_140_db = seven\n",
    "nf_140_db = nan\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(fit.FitError):
        fit.read_values(write(tmp_path, text), ["nf_140_db"])


def test_failed_simulation_fails(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "broken.sp").write_text("* broken\nr1 a 0 1k\nx1 a b nokit_cell\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(bench, "DECKS", decks)
    with pytest.raises(bench.BenchError):
        bench.run_deck(tmp_path, "broken")
