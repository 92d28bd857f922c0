# ==============================================================================
# test_pixel_measures.py : pixel measurements against known answers
# ==============================================================================
"""The pixel's measurement snippets and the detector budget's log reader.

Each case deck in tests/cases is filled in and run by ngspice, and the
figures that the snippet prints are compared with answers worked by hand.
"""

import math

import numpy as np
import pytest

from casedeck import run_case as run

PERIOD = 1 / 140e9
RECORD = 210 * PERIOD
SP_GRID = "sp lin 201 100e9 200e9"


# ------------------------------------------------------------------------------
# Power-wave reflection
# ------------------------------------------------------------------------------

def reference(frequency):
    return 1 / (1 / 100 + 2j * math.pi * frequency * 10e-15)


def pwave_db(impedance, frequency):
    zref = reference(frequency)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(abs((impedance - zref) / (impedance + np.conj(zref))))


def parallel(frequency, r=None, c=0.0, l=None):
    admittance = 2j * math.pi * frequency * c
    if r is not None:
        admittance = admittance + 1 / r
    if l is not None:
        admittance = admittance + 1 / (2j * math.pi * frequency * l)
    return 1 / admittance


def band():
    frequency = np.linspace(100e9, 200e9, 201)
    return frequency[(frequency >= 130e9 - 1) & (frequency <= 150e9 + 1)]


def load_lines(r=None, c=None, l=None):
    lines = []
    if r is not None:
        lines.append(f"rload p1 0 {r}")
    if c is not None:
        lines.append(f"cload p1 0 {c}")
    if l is not None:
        lines.append(f"lload p1 0 {l}")
    return "\n".join(lines)


def test_pwave_of_design_load_is_zero(tmp_path):
    figures = run("pwave_load.sp", tmp_path, LOAD=load_lines(100, "10f"), ANALYSIS=SP_GRID)
    assert figures["s11_max_db"] < -40
    assert figures["s11_140_db"] < -40
    assert figures["r_in_140_ohm"] == pytest.approx(100, rel=1e-6)
    assert figures["c_in_140_ff"] == pytest.approx(10, rel=1e-6)


@pytest.mark.parametrize("resistance", [100, 50])
def test_pwave_of_plain_resistor(tmp_path, resistance):
    figures = run("pwave_load.sp", tmp_path, LOAD=load_lines(resistance), ANALYSIS=SP_GRID)
    assert figures["s11_140_db"] == pytest.approx(pwave_db(resistance, 140e9), abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(max(pwave_db(resistance, band())), abs=1e-3)
    assert figures["c_in_140_ff"] == pytest.approx(0, abs=1e-6)


def test_pwave_of_plain_100_ohm_by_hand(tmp_path):
    figures = run("pwave_load.sp", tmp_path, LOAD=load_lines(100), ANALYSIS=SP_GRID)
    assert figures["s11_140_db"] == pytest.approx(-7.90, abs=0.01)


def test_pwave_takes_the_conjugate(tmp_path):
    # With a reactive input the plain reflection differs from the power wave.
    figures = run("pwave_load.sp", tmp_path, LOAD=load_lines(100, "20f"), ANALYSIS=SP_GRID)
    impedance = parallel(140e9, 100, 20e-15)
    zref = reference(140e9)
    plain = 20 * math.log10(abs((impedance - zref) / (impedance + zref)))
    assert figures["s11_140_db"] == pytest.approx(pwave_db(impedance, 140e9), abs=1e-3)
    assert abs(figures["s11_140_db"] - plain) > 1


def test_pwave_worst_at_band_top(tmp_path):
    figures = run("pwave_load.sp", tmp_path, LOAD=load_lines(100, "5f"), ANALYSIS=SP_GRID)
    worst = pwave_db(parallel(band(), 100, 5e-15), band())
    assert np.argmax(worst) == len(worst) - 1
    assert figures["s11_max_db"] == pytest.approx(worst.max(), abs=1e-3)


def test_pwave_worst_at_band_bottom(tmp_path):
    # 20 fF against 112.6 pH leaves 10 fF at 150 GHz, so the match is best there.
    inductance = 1 / ((2 * math.pi * 150e9) ** 2 * 10e-15)
    figures = run("pwave_load.sp", tmp_path, LOAD=load_lines(100, "20f", f"{inductance:.6e}"), ANALYSIS=SP_GRID)
    worst = pwave_db(parallel(band(), 100, 20e-15, inductance), band())
    assert np.argmax(worst) == 0
    assert figures["s11_max_db"] == pytest.approx(worst.max(), abs=1e-3)
    assert figures["s11_max_db"] > -30


def test_pwave_without_s_parameters_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run("pwave_load.sp", tmp_path, LOAD=load_lines(100), ANALYSIS="ac lin 201 100e9 200e9")


def test_pwave_outside_band_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run("pwave_load.sp", tmp_path, LOAD=load_lines(100), ANALYSIS="sp lin 101 1e9 100e9")


# ------------------------------------------------------------------------------
# Responsivity
# ------------------------------------------------------------------------------

DARK = "let idark  = v(nd)"


def window_mean(start, base, ramp=0.0, step=0.0, kick=0.0):
    """Mean of base + ramp t / RECORD + step + kick exp(-(t - RECORD) / 100 ps) over 100 cycles."""
    end = start + 100 * PERIOD
    tau = 100e-12
    mean = base + ramp * (start + end) / 2 / RECORD + step
    if kick:
        mean += kick * tau * (math.exp(-(start - RECORD) / tau) - math.exp(-(end - RECORD) / tau)) / (end - start)
    return mean


def expected_figures(ramp_s, ramp_d, step_s, step_d, kick, drive, rsource):
    dark_start = RECORD - 100 * PERIOD
    lit_start = 2 * RECORD - 100 * PERIOD
    dark_s = window_mean(dark_start, 50, ramp_s)
    dark_d = window_mean(dark_start, 40, ramp_d)
    lit_s = window_mean(lit_start, 50, ramp_s, step_s, kick)
    lit_d = window_mean(lit_start, 40, ramp_d, step_d)
    r_l = 1e6 * (0.5 / dark_s + 0.4 / dark_d) / 2
    p_av = 1e9 * drive**2 / (8 * rsource)
    return {
        "i_s_drift_pct": 100 * (dark_s / 50 - 1),
        "i_d_drift_pct": 100 * (dark_d / 40 - 1),
        "r_l_ohm":       r_l,
        "p_av_nw":       p_av,
        "resp_kv_w":     r_l * ((lit_s - dark_s) - (lit_d - dark_d)) / p_av,
    }


def run_records(tmp_path, ramp_s=0.0, ramp_d=0.0, step_s=1.4, step_d=0.02, kick=5.0, drive=3.557e-3, rsource=50,
                stop=2 * RECORD, dark=DARK):
    return run("det_records.sp", tmp_path, RAMP_S=ramp_s, RAMP_D=ramp_d, STEP_S=step_s, STEP_D=step_d, KICK=kick, DRIVE=drive,
               RSOURCE=rsource, STOP=f"{stop:.6e}", IDARK=dark)


def test_responsivity_of_known_steps(tmp_path):
    figures = run_records(tmp_path)
    expected = expected_figures(0, 0, 1.4, 0.02, 5.0, 3.557e-3, 50)
    assert figures["r_l_ohm"] == pytest.approx(10000, rel=1e-4)
    assert figures["p_av_nw"] == pytest.approx(31.63, rel=1e-3)
    assert figures["resp_kv_w"] == pytest.approx(expected["resp_kv_w"], rel=2e-3)
    assert figures["resp_kv_w"] == pytest.approx(10000 * 1.38 / 31.63, rel=2e-3)


def test_responsivity_reads_only_the_last_cycles(tmp_path):
    # The ring-in adds 0.33 uA to a mean over the whole lit record.
    with_kick = run_records(tmp_path, kick=5.0)["resp_kv_w"]
    without = run_records(tmp_path, kick=0.0)["resp_kv_w"]
    assert with_kick == pytest.approx(without, rel=1e-3)


def test_responsivity_sign_follows_the_detectors(tmp_path):
    figures = run_records(tmp_path, step_s=0.02, step_d=1.4)
    assert figures["resp_kv_w"] == pytest.approx(-10000 * 1.38 / 31.63, rel=2e-3)


def test_available_power_of_100_ohm_source(tmp_path):
    figures = run_records(tmp_path, drive=5.03e-3, rsource=100)
    assert figures["p_av_nw"] == pytest.approx(31.63, rel=1e-3)


@pytest.mark.parametrize("ramp_s, ramp_d", [(0.04, -0.03), (-0.04, 0.03)])
def test_small_drift_is_reported(tmp_path, ramp_s, ramp_d):
    figures = run_records(tmp_path, ramp_s=ramp_s, ramp_d=ramp_d)
    expected = expected_figures(ramp_s, ramp_d, 1.4, 0.02, 5.0, 3.557e-3, 50)
    assert figures["i_s_drift_pct"] == pytest.approx(expected["i_s_drift_pct"], rel=1e-2)
    assert figures["i_d_drift_pct"] == pytest.approx(expected["i_d_drift_pct"], rel=1e-2)
    assert math.copysign(1, figures["i_s_drift_pct"]) == math.copysign(1, ramp_s)
    assert figures["resp_kv_w"] == pytest.approx(expected["resp_kv_w"], rel=2e-3)


# A ramp of 0.1 uA over the record drifts by 0.15 % or more, past the limit of 0.1 %.
@pytest.mark.parametrize("ramp_s, ramp_d", [(0.1, 0), (-0.1, 0), (0, 0.1), (0, -0.1)])
def test_drift_past_limit_voids_the_figure(tmp_path, ramp_s, ramp_d):
    with pytest.raises(RuntimeError):
        run_records(tmp_path, ramp_s=ramp_s, ramp_d=ramp_d)


def test_short_run_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_records(tmp_path, stop=1.8e-9)


def test_missing_dark_detector_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_records(tmp_path, dark="")


# ------------------------------------------------------------------------------
# Budget log reader
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def budget(request):
    with pytest.MonkeyPatch.context() as patch:
        patch.syspath_prepend(str(request.path.parents[1] / "design"))
        import det_budget
    return det_budget


def budget_log(budget, skip=(), extra=""):
    lines = [f"{name} = {index + 1.5:.6e}" for index, name in enumerate(budget.FIGURES) if name not in skip]
    # meas prints its window after the value, and print may name the plot.
    lines[0] += " from=  7.857140e-10 to=  1.500000e-09"
    lines[1] = "tran1." + lines[1]
    return "Circuit: * run at tt\n" + "\n".join(lines) + "\n" + extra


def test_budget_reads_every_figure(tmp_path, budget):
    path = tmp_path / "run.log"
    path.write_text(budget_log(budget))
    figures = budget.read_figures(path)
    assert figures == {name: index + 1.5 for index, name in enumerate(budget.FIGURES)}


def test_budget_missing_figure_fails(tmp_path, budget):
    path = tmp_path / "run.log"
    path.write_text(budget_log(budget, skip=("nep_1m_pw",)))
    with pytest.raises(budget.BudgetError, match="nep_1m_pw"):
        budget.read_figures(path)


@pytest.mark.parametrize("text", ["nan", "1.5e", "-"])
def test_budget_garbled_figure_fails(tmp_path, budget, text):
    path = tmp_path / "run.log"
    path.write_text(budget_log(budget, skip=("resp_del_kv_w",), extra=f"resp_del_kv_w = {text}\n"))
    with pytest.raises(budget.BudgetError, match="resp_del_kv_w"):
        budget.read_figures(path)


def test_budget_repeated_figure_fails(tmp_path, budget):
    path = tmp_path / "run.log"
    path.write_text(budget_log(budget, extra="noise_1m_nv = 60.0\n"))
    with pytest.raises(budget.BudgetError, match="more than once"):
        budget.read_figures(path)


def test_budget_missing_log_fails(tmp_path, budget):
    with pytest.raises(budget.BudgetError):
        budget.read_figures(tmp_path / "run.log")


def test_budget_corners_follow_includes(budget):
    corners = budget.load_corners(budget.CONFIG)
    assert set(budget.CORNERS) <= set(corners)
    assert corners["slow_cold"].vdd == 1.08 and corners["slow_cold"].temp == -20
    assert corners["hbt_wcs_hot_low"].hbt == "wcs" and corners["hbt_wcs_hot_low"].process == "tt"
