# ==============================================================================
# test_stage_gain.py : stage gain formulas and ngspice output checks
# ==============================================================================

import numpy as np
import pytest


@pytest.fixture(scope="module")
def gain(request):
    with pytest.MonkeyPatch.context() as patch:
        patch.syspath_prepend(str(request.path.parents[1] / "design"))
        import stage_gain
    return stage_gain


def two_port(s11, s21, s12, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


# ------------------------------------------------------------------------------
# Gain formulas
# ------------------------------------------------------------------------------

def test_unilateral_device(gain):
    s11, s21, s22 = 0.5 - 0.3j, 2.0 + 1.0j, 0.2 + 0.6j
    s = two_port(s11, s21, 0, s22)
    expected = abs(s21)**2 / ((1 - abs(s11)**2) * (1 - abs(s22)**2))

    value, kind = gain.max_gain(s)
    assert gain.unilateral_gain(s) == pytest.approx(expected, rel=1e-12)
    assert value == pytest.approx(expected, rel=1e-12)
    assert kind == "MAG"


def test_matched_attenuator(gain):
    a = 0.5 * np.exp(0.7j)
    s = two_port(0, a, a, 0)

    value, kind = gain.max_gain(s)
    assert gain.stability_factor(s) == pytest.approx((1 + abs(a)**4) / (2 * abs(a)**2))
    assert value == pytest.approx(abs(a)**2, rel=1e-12)
    assert kind == "MAG"
    assert gain.db(value) == pytest.approx(20 * np.log10(abs(a)), rel=1e-12)

    # A reciprocal network has no unilateral gain, and a lossless one has no U
    assert gain.unilateral_gain(s) == 0
    assert gain.db(gain.unilateral_gain(s)) == -np.inf
    assert np.isnan(gain.unilateral_gain(two_port(0, 1j, 1j, 0)))


def test_potentially_unstable_gives_msg(gain):
    s = two_port(0.9, 3.0 * np.exp(2.0j), 0.1 * np.exp(-0.4j), 0.9)

    value, kind = gain.max_gain(s)
    assert gain.stability_factor(s) < 1
    assert kind == "MSG"
    assert value == pytest.approx(30.0, rel=1e-12)
    assert gain.db(value) == pytest.approx(14.771, abs=1e-3)


def test_arrays_of_two_ports(gain):
    stack = np.stack([two_port(0, 0.5, 0.5, 0), two_port(0.9, 3.0, 0.1, 0.9)])

    value, kind = gain.max_gain(stack)
    assert value == pytest.approx([0.25, 30.0], rel=1e-12)
    assert list(kind) == ["MAG", "MSG"]


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

SP_HEADER = " frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2"
SP_ROWS   = [" 1.3e+11 0.11 -0.12 0.21 0.22 0.031 -0.032 0.41 0.42",
             " 1.4e+11 0.11 -0.12 0.21 0.22 0.031 -0.032 0.41 0.42",
             " 1.5e+11 0.11 -0.12 0.21 0.22 0.031 -0.032 0.41 0.42"]
OP_TEXT   = " v(vb) ic2 vbc2\n 0.86 7.0e-04 5.0e-02\n"


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_wrdata_files(gain, tmp_path):
    s = gain.read_sparameters(write_lines(tmp_path / "sp.dat", [SP_HEADER] + SP_ROWS))
    assert s.shape == (3, 2, 2)
    assert s[1, 0, 0] == 0.11 - 0.12j
    assert s[1, 1, 0] == 0.21 + 0.22j
    assert s[1, 0, 1] == 0.031 - 0.032j
    assert s[1, 1, 1] == 0.41 + 0.42j

    (tmp_path / "op.dat").write_text(OP_TEXT)
    assert gain.read_bias(tmp_path / "op.dat") == (7.0e-04, 5.0e-02)


@pytest.mark.parametrize("lines", [
    [],
    [SP_HEADER],
    [SP_HEADER.replace("s_2_1 s_2_1 s_1_2 s_1_2", "s_1_2 s_1_2 s_2_1 s_2_1")] + SP_ROWS,
    [SP_HEADER] + SP_ROWS[:2],
    [SP_HEADER] + SP_ROWS[:2] + [SP_ROWS[2].rsplit(" ", 1)[0]],
    [SP_HEADER] + SP_ROWS[:2] + [SP_ROWS[2].replace("0.41", "nan")],
    [SP_HEADER] + SP_ROWS[:2] + [SP_ROWS[2].replace("0.41", "0.4l")],
    [SP_HEADER] + SP_ROWS[:2] + [SP_ROWS[2].replace("1.5e+11", "1.6e+11")],
], ids=["empty", "header only", "swapped ports", "short", "truncated row",
        "nan", "garbled number", "wrong frequency"])
def test_bad_sparameters_raise(gain, tmp_path, lines):
    with pytest.raises(gain.SimulationError):
        gain.read_sparameters(write_lines(tmp_path / "sp.dat", lines))


def test_missing_output_raises(gain, tmp_path):
    with pytest.raises(gain.SimulationError):
        gain.read_sparameters(tmp_path / "sp.dat")
    with pytest.raises(gain.SimulationError):
        gain.read_bias(tmp_path / "op.dat")


@pytest.mark.parametrize("ngspice, message", [("false", "exited with 1"), ("true", "op.dat")])
def test_failed_run_raises(gain, tmp_path, ngspice, message):
    pdk = tmp_path / "pdk"
    osdi = pdk / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    (osdi / "r3_cmc.osdi").touch()

    # Outputs left by an earlier run must not pass for this run's
    run = tmp_path / "run"
    run.mkdir()
    write_lines(run / "sp.dat", [SP_HEADER] + SP_ROWS)
    (run / "op.dat").write_text(OP_TEXT)

    with pytest.raises(gain.SimulationError, match=message):
        gain.simulate(gain.CONDITIONS[0], run, pdk, ngspice=ngspice)
