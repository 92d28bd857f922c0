# ==============================================================================
# test_model_records.py : compression point and window readings
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench    # noqa: E402
import fit      # noqa: E402
import records  # noqa: E402


def limited(p_in, gain_db, knee_dbm):
    """Output power of a gain followed by tanh, whose 1 dB point sits where
    the input amplitude reaches the knee."""
    amplitude = 10**((p_in - knee_dbm)/20)
    return p_in + gain_db + 20*np.log10(fit.limiter_ratio(amplitude))


def exact_one_db(gain_db, knee_dbm):
    low, high = knee_dbm - 20, knee_dbm + 20
    for _ in range(60):
        middle = (low + high)/2
        if gain_db - (limited(np.array([middle]), gain_db, knee_dbm)[0] - middle) < 1:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("gain_db, knee_dbm", [(11.0, -20.0), (7.0, -14.0)])
def test_one_db_point_of_a_known_limiter(gain_db, knee_dbm):
    p_in = np.arange(-56.0, -5.0, 2.0)
    points = np.column_stack([p_in, limited(p_in, gain_db, knee_dbm)])
    gain, p_in_1db, p_out_1db = records.one_db_point(points)
    expected = exact_one_db(gain_db, knee_dbm)
    assert gain == pytest.approx(gain_db, abs=0.01)
    assert p_in_1db == pytest.approx(expected, abs=0.05)
    assert p_out_1db == pytest.approx(expected + gain_db - 1, abs=0.05)


def test_no_compression_fails():
    p_in = np.arange(-56.0, -5.0, 2.0)
    with pytest.raises(records.RecordError):
        records.one_db_point(np.column_stack([p_in, p_in + 10]))


def test_window_rates_of_a_known_integral():
    time = np.arange(0, 2001)*1e-9
    power = np.where((time % 1e-6) < 100e-9, 2e-6, 1e-12)
    energy = np.concatenate([[0], np.cumsum(power[:-1])*1e-9])
    on = records.windows(time, energy, [0.0, 1e-6], 100e-9)
    off = records.windows(time, energy, [200e-9, 1.2e-6], 700e-9)
    assert on == pytest.approx([2e-6, 2e-6])
    assert off == pytest.approx([1e-12, 1e-12])


def test_window_off_the_grid_fails():
    time = np.arange(0, 101)*1e-9
    with pytest.raises(records.RecordError):
        records.windows(time, time, [0.5e-9], 10e-9)


def test_sweep_with_too_few_levels_fails(tmp_path):
    for index in range(2):
        (tmp_path / f"record_compression_{index}.txt").write_text("0 0 0 0\n1 1 1 1\n")
    with pytest.raises(records.RecordError):
        records.sweep(tmp_path, "record_compression")


@pytest.mark.parametrize("prefix, first_cycle, cycles", [
    ("record_compression", 0, 60),
    ("record_transistor_compression", 1540, 20),
])
def test_sweep_powers_of_known_sines(tmp_path, prefix, first_cycle, cycles):
    freq = 140e9
    time = (first_cycle*64 + np.arange(cycles*64 + 1))/(64*freq)
    levels = [(0.01, 0.03), (0.02, 0.05), (0.05, 0.1), (0.1, 0.15)]
    for index, (source, output) in enumerate(levels):
        table = np.column_stack([time, source*np.sin(2*np.pi*freq*time), time, output*np.cos(2*np.pi*freq*time)])
        np.savetxt(tmp_path / f"{prefix}_{index}.txt", table)
    points = records.sweep(tmp_path, prefix)
    for (source, output), (p_in, p_out) in zip(levels, points):
        # Available power of a source behind 50 ohm, and power into 100 ohm
        assert p_in == pytest.approx(10*math.log10(source**2/(8*50)/1e-3), abs=0.01)
        assert p_out == pytest.approx(10*math.log10(output**2/(2*100)/1e-3), abs=0.01)


def test_unsettled_transistor_sweep_fails(tmp_path):
    freq = 140e9
    time = np.arange(60*64 + 1)/(64*freq)
    for index in range(4):
        table = np.column_stack([time, np.sin(2*np.pi*freq*time), time, np.cos(2*np.pi*freq*time)])
        np.savetxt(tmp_path / f"record_transistor_compression_{index}.txt", table)
    with pytest.raises(bench.BenchError):
        records.sweep(tmp_path, "record_transistor_compression")


# ------------------------------------------------------------------------------
# Decks against their readers
# ------------------------------------------------------------------------------

def cycles(text, name):
    found = re.findall(rf"(?m)^let {name} += (\d+)\*period$", text)
    assert found, f"no let {name} = N*period"
    return [int(value) for value in found]


@pytest.mark.parametrize("deck, first", [("transistor_compression", bench.SMALL_SIGNAL_CYCLES),
                                         ("record_transistor_compression", bench.SETTLE_CYCLES)])
def test_transistor_decks_settle_before_the_read(deck, first):
    """The small-signal record of the fit deck may be read early; every
    compressed level only after the settling count."""
    text = (ROOT / "model" / "decks" / f"{deck}.sp").read_text()
    assert re.search(r"(?m)^let step += period/64$", text)
    assert re.search(r"(?m)^\s*tran \$&step \$&stop \$&start \$&step$", text)
    starts, stops = cycles(text, "start"), cycles(text, "stop")
    assert len(starts) == len(stops)
    for index, (start, stop) in enumerate(zip(starts, stops)):
        assert start >= (first if index == 0 else bench.SETTLE_CYCLES)
        assert stop - bench.LAST_CYCLES >= start


def test_model_deck_settles_before_the_read():
    text = (ROOT / "model" / "decks" / "record_compression.sp").read_text()
    assert cycles(text, "stop")[0] - bench.LAST_CYCLES >= records.SETTLE_CYCLES["record_compression"]
