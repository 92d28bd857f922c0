# ==============================================================================
# test_model_bench.py : model bench fit on synthetic transistor runs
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

PARAMS = json.loads((ROOT / "tests" / "cases" / "model_params.json").read_text())
FREQ   = np.linspace(1e9, 300e9, 300)
TEMP_C = 27.0

# Settled currents of the synthetic wake run
CORE_ON   = 2.0e-3
CORE_OFF  = 3e-9
REFERENCE = 0.688e-3
V_IREF    = 0.893
V_VDD     = 1.197
TAU       = 9e-9


def write_runs(folder, nf_db, v_sat, gain_scale=1.0):
    """The files that the transistor decks leave, made from known parameters."""
    z_in = fit.input_impedance(PARAMS, FREQ)
    seen = 1/(1/fit.output_impedance(PARAMS, FREQ) + 2j*np.pi*FREQ*fit.C_LOAD)
    sparameters = [(z_in - 50)/(z_in + 50), gain_scale*fit.s21(PARAMS, FREQ), (seen - 100)/(seen + 100)]
    columns = []
    for values in sparameters:
        columns += [FREQ, values.real, values.imag]
    np.savetxt(folder / "transistor_sp.txt", np.column_stack(columns))
    (folder / "transistor_noise.log").write_text(f"nf_140_db = {nf_db:.10f}\n")

    # Compression: the output follows the limiter at each source level
    z_in = fit.input_impedance(PARAMS, 140e9)
    inner_per_volt = abs(z_in/(z_in + 50))*abs(fit.section_sum(PARAMS, 140e9))
    for index, level in enumerate((1e-3, 45e-3)):
        settle = bench.SMALL_SIGNAL_CYCLES if index == 0 else bench.SETTLE_CYCLES
        time = (settle*64 + np.arange(10*64 + 1))/(64*140e9)
        output = 0.2*level*fit.limiter_ratio(level*inner_per_volt/v_sat)[0]
        table = np.column_stack([time, level*np.sin(2*np.pi*140e9*time), time, output*np.sin(2*np.pi*140e9*time)])
        np.savetxt(folder / f"transistor_compression_{index}.txt", table)

    # Wake: the reference steps at the edge, and the core follows with TAU
    time = np.arange(0, 11001)*0.1e-9
    after = time >= bench.EDGE
    core = np.where(after, CORE_ON - (CORE_ON - CORE_OFF)*np.exp(-(time - bench.EDGE)/TAU), CORE_OFF)
    reference = np.where(after, REFERENCE, 0.0)
    v_iref = np.where(after, V_IREF, V_VDD)
    table = np.column_stack([time, -(core + reference), time, reference, time, v_iref, time, np.full(time.size, V_VDD)])
    np.savetxt(folder / "transistor_wake.txt", table)


def test_fit_model_recovers_known_runs(tmp_path):
    nf_db = fit.noise_figure_db(PARAMS, 140e9, TEMP_C)
    write_runs(tmp_path, nf_db, v_sat=0.3)
    params, transistors, (freq, s21) = bench.fit_model(tmp_path, TEMP_C)

    assert abs(fit.s21(params, 140e9)/fit.s21(PARAMS, 140e9) - 1) < 1e-3
    assert params["sv_in"] == pytest.approx(PARAMS["sv_in"], rel=0.01)
    assert params["v_sat"] == pytest.approx(0.3, rel=0.01)
    assert params["idd_on"] == pytest.approx(CORE_ON, rel=1e-4)
    assert params["idd_off"] == pytest.approx(CORE_OFF, rel=1e-3)
    assert params["tau_bias"] == pytest.approx(TAU, rel=0.01)
    assert params["r_iref"] == pytest.approx(V_IREF/REFERENCE, rel=1e-4)
    assert transistors["s21_140_db"] == pytest.approx(20*math.log10(abs(fit.s21(PARAMS, 140e9))), abs=1e-3)
    assert transistors["supply_ma"] == pytest.approx(1e3*(CORE_ON + REFERENCE), rel=1e-4)


def test_fit_model_follows_a_doubled_gain(tmp_path):
    write_runs(tmp_path, fit.noise_figure_db(PARAMS, 140e9, TEMP_C), v_sat=0.3, gain_scale=2.0)
    params, _, _ = bench.fit_model(tmp_path, TEMP_C)
    assert 20*math.log10(abs(fit.s21(params, 140e9)/fit.s21(PARAMS, 140e9))) == pytest.approx(6.02, abs=0.01)


def test_fit_model_on_an_unsettled_record_fails(tmp_path):
    write_runs(tmp_path, 7.0, v_sat=0.3)
    path = tmp_path / "transistor_compression_1.txt"
    table = np.loadtxt(path)
    table[:, [0, 2]] -= (bench.SETTLE_CYCLES - 40)/140e9
    np.savetxt(path, table)
    with pytest.raises(bench.BenchError):
        bench.fit_model(tmp_path, TEMP_C)


def test_fit_model_without_a_run_fails(tmp_path):
    write_runs(tmp_path, 7.0, v_sat=0.3)
    (tmp_path / "transistor_wake.txt").unlink()
    with pytest.raises(fit.FitError):
        bench.fit_model(tmp_path, TEMP_C)
