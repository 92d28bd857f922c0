# ==============================================================================
# test_resolution.py : noise bandwidth, temperature resolution, video record
# ==============================================================================

import csv
import math
import re

import pytest

from casedeck import ROOT, run_case


@pytest.fixture(scope="module")
def resolution(request):
    with pytest.MonkeyPatch.context() as patch:
        patch.syspath_prepend(str(ROOT / "design"))
        import resolution
    return resolution


def write_lines(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Noise bandwidth snippet
# ------------------------------------------------------------------------------

def run_shape(tmp_path, shape, start="1e9", stop="300e9", points=29901):
    printed = run_case("bn_shape.sp", tmp_path, POINTS=points, START=start, STOP=stop, SHAPE=shape)
    figures = {name: value for name, value in printed.items() if re.fullmatch(r"bn\d_ghz", name)}
    if sorted(figures) != ["bn1_ghz", "bn2_ghz", "bn3_ghz"]:
        raise RuntimeError(f"bn_shape.sp printed {sorted(figures)}")
    return [figures[f"bn{count}_ghz"] for count in (1, 2, 3)]


def lorentzian_area(width, count, low=1.0, high=300.0, centre=140.0):
    """Integral of (1 + x^2)^-count in GHz, worked from its antiderivative."""
    def antiderivative(x):
        if count == 1:
            return math.atan(x)
        if count == 2:
            return (x / (1 + x*x) + math.atan(x)) / 2
        return x / (4 * (1 + x*x)**2) + 3*x / (8 * (1 + x*x)) + 3 * math.atan(x) / 8
    return width * (antiderivative((high - centre) / width) - antiderivative((low - centre) / width))


def test_flat_gain_spans_the_sweep(tmp_path):
    assert run_shape(tmp_path, "5 + 0*f") == pytest.approx([299.0] * 3, rel=1e-6)


def test_lorentzian_band(tmp_path):
    found = run_shape(tmp_path, "1/(1 + ((f - 140e9)/10e9)^2)")
    assert found == pytest.approx([lorentzian_area(10.0, count) for count in (1, 2, 3)], rel=1e-4)


def test_rectangular_band(tmp_path):
    # 20 GHz at a gain of 1.001, 279 GHz at 0.001 outside it
    found = run_shape(tmp_path, "1e-3 + (f ge 130e9)*(f le 150e9)")
    outside = 1e-3 / 1.001
    assert found == pytest.approx([20 + 279*outside**count for count in (1, 2, 3)], rel=2e-3)


@pytest.mark.parametrize("shape, expected", [
    ("1 + (f lt 100e9)", [99*2 + 200, 99*4 + 200, 99*8 + 200]),
    ("1 + (f ge 100e9)", [(99 + 200*2) / 2, (99 + 200*4) / 4, (99 + 200*8) / 8]),
], ids=["high below the band", "high in the band"])
def test_two_levels_in_both_orders(tmp_path, shape, expected):
    # The reference is the gain at 140 GHz, not the greatest gain.
    assert run_shape(tmp_path, shape) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("start, stop", [("1e9", "200e9"), ("5e9", "300e9")], ids=["ends early", "starts late"])
def test_short_sweep_fails(tmp_path, start, stop):
    with pytest.raises(RuntimeError):
        run_shape(tmp_path, "5 + 0*f", start=start, stop=stop, points=200)


@pytest.mark.parametrize("shape", ["0*f", "-1 + 0*f"], ids=["zero", "negative"])
def test_gain_without_power_fails(tmp_path, shape):
    with pytest.raises(RuntimeError):
        run_shape(tmp_path, shape, points=300)


def test_missing_gain_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_shape(tmp_path, "5 + 0*f\nunlet gain", points=300)


# ------------------------------------------------------------------------------
# Resolution, worked by hand
# ------------------------------------------------------------------------------
# F = 2, G = 10, 0.25 pW/rtHz at the pixel input (2.5 pW/rtHz at the detector),
# noise bandwidths of 20, 15 and 12 GHz, 3.125 ms:
#   one macro     T_sys 580 K,   580/sqrt(6.25e7)     = 0.073365 K
#                 2.5e-12/(k 20e9 x 10 x sqrt(6.25e-3))   = 11.4521 K
#   two macros    F 2.1, T_sys 609 K,   0.088950 K and 1.52695 K
#   three macros  F 2.11, T_sys 611.9 K, 0.099923 K and 0.190869 K
HAND = {1: (580.0, 0.0733648, 11.45214), 2: (609.0, 0.0889501, 1.526952), 3: (611.9, 0.0999229, 0.1908690)}


@pytest.mark.parametrize("count", [1, 2, 3])
def test_hand_worked_case(resolution, count):
    term = resolution.resolution(10 * math.log10(2), 10.0, 0.25, {1: 20.0, 2: 15.0, 3: 12.0}[count], count)
    t_sys, macro, detector = HAND[count]
    assert term.t_sys_k == pytest.approx(t_sys, rel=1e-6)
    assert term.macro_k == pytest.approx(macro, rel=1e-5)
    assert term.detector_k == pytest.approx(detector, rel=1e-5)
    assert term.total_k == pytest.approx(math.hypot(macro, detector), rel=1e-5)
    assert term.gain_db == pytest.approx(10.0 * count)


def test_plan_figures_at_typical(resolution):
    # 6.92 dB, a gain of 12.9, 0.25 pW/rtHz and 20 GHz give the planned 0.2 K
    # and about 12 K.
    term = resolution.resolution(6.92, 10 * math.log10(12.9), 0.25, 20.0, 1)
    assert term.macro_k == pytest.approx(0.18, abs=0.01)
    assert 10 < term.detector_k < 13


@pytest.mark.parametrize("arguments", [(6.9, 12.0, 0.0, 20.0), (6.9, 12.0, 0.25, -1.0), (math.nan, 12.0, 0.25, 20.0)],
                         ids=["zero NEP", "negative bandwidth", "nan"])
def test_bad_figures_raise(resolution, arguments):
    with pytest.raises(resolution.RunError):
        resolution.resolution(*arguments, 1)


# ------------------------------------------------------------------------------
# Whole job on a written values.csv
# ------------------------------------------------------------------------------

CONFIG = """\
[[corner]]
name = "tt"
[[corner]]
name = "slow_cold"
{rows}
"""

ROWS = {"nf": "noise.nf_140_db", "gain": "pixel_sp.gt_140_db", "nep": "detect.nep_1m_pw",
        "bn1": "pixel_sp.bn1_ghz", "bn2": "pixel_sp.bn2_ghz", "bn3": "pixel_sp.bn3_ghz"}

FIGURES = {
    "tt":        {"nf": 10 * math.log10(2), "gain": 10.0, "nep": 0.25, "bn1": 20.0, "bn2": 15.0, "bn3": 12.0},
    "slow_cold": {"nf": 10 * math.log10(3), "gain": 6.0, "nep": 0.5, "bn1": 30.0, "bn2": 25.0, "bn3": 22.0},
}


def write_job(tmp_path, skip=None, rows=ROWS, figures=FIGURES):
    spec = "".join(f'[[spec]]\nname = "{name}_row"\nfigure = "{figure}"\n' for name, figure in rows.items())
    config = tmp_path / "pixel.toml"
    config.write_text(CONFIG.format(rows=spec))
    lines = ["row,where,value,unit,netlist"]
    for corner, found in figures.items():
        lines += [f"{name}_row,{corner},{value!r},,layout" for name, value in found.items() if (name, corner) != skip]
    lines.append('video_offset,"tt, sigma of 20 samples",52.9,,layout')
    return config, write_lines(tmp_path / "values.csv", lines)


def read_table(path):
    text = path.read_text()
    rows = list(csv.DictReader(line for line in text.splitlines() if not line.startswith("#")))
    return text, rows


def test_job_writes_every_corner(resolution, tmp_path):
    config, values = write_job(tmp_path)
    table = tmp_path / "resolution.csv"
    assert resolution.main(["--config", str(config), "--values", str(values), "--table", str(table)]) == 0

    text, rows = read_table(table)
    assert text.startswith("# generated by make resolution")
    assert "no periodic noise analysis" in text
    assert [(row["corner"], row["macros"]) for row in rows] == [(corner, str(count)) for corner in FIGURES
                                                                for count in (1, 2, 3)]
    typical = float(rows[0]["detector_term_k"])
    assert typical == pytest.approx(HAND[1][2], rel=1e-3)
    assert {row["netlist"] for row in rows} == {"extracted"}

    # slow_cold, one macro: F = 3, G = 10^0.6, 0.5 pW/rtHz, 30 GHz
    cold = rows[3]
    gain = 10 ** 0.6
    assert float(cold["t_sys_k"]) == pytest.approx(870, rel=1e-3)
    assert float(cold["detector_term_k"]) == pytest.approx(
        0.5e-12 / (1.380649e-23 * 30e9 * math.sqrt(6.25e-3)), rel=1e-3)
    assert float(rows[4]["cascade_nf_db"]) == pytest.approx(10 * math.log10(3 + 2 / gain), abs=1e-3)


@pytest.mark.parametrize("skip", [("bn2", "tt"), ("nep", "slow_cold"), ("nf", "tt")])
def test_missing_figure_fails(resolution, tmp_path, skip):
    config, values = write_job(tmp_path, skip=skip)
    table = tmp_path / "resolution.csv"
    assert resolution.main(["--config", str(config), "--values", str(values), "--table", str(table)]) == 1
    assert not table.exists()


def test_missing_corner_fails(resolution, tmp_path):
    config, values = write_job(tmp_path, figures={"tt": FIGURES["tt"]})
    assert resolution.main(["--config", str(config), "--values", str(values), "--table",
                            str(tmp_path / "resolution.csv")]) == 1


def test_row_missing_from_the_configuration_fails(resolution, tmp_path):
    rows = {name: figure for name, figure in ROWS.items() if name != "bn3"}
    config, values = write_job(tmp_path, rows=rows)
    assert resolution.main(["--config", str(config), "--values", str(values), "--table",
                            str(tmp_path / "resolution.csv")]) == 1


@pytest.mark.parametrize("lines", [
    [],
    ["row,where,value"],
    ["row,where,value,unit,netlist", "nf_row,tt,6.9x,dB,layout"],
], ids=["empty", "short header", "garbled number"])
def test_garbled_values_fail(resolution, tmp_path, lines):
    config, _ = write_job(tmp_path)
    values = write_lines(tmp_path / "garbled.csv", lines)
    assert resolution.main(["--config", str(config), "--values", str(values), "--table",
                            str(tmp_path / "resolution.csv")]) == 1


def test_missing_values_file_fails(resolution, tmp_path):
    config, _ = write_job(tmp_path)
    assert resolution.main(["--config", str(config), "--values", str(tmp_path / "none.csv"), "--table",
                            str(tmp_path / "resolution.csv")]) == 1


# ------------------------------------------------------------------------------
# Video record
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def video(request):
    with pytest.MonkeyPatch.context() as patch:
        patch.syspath_prepend(str(ROOT / "design"))
        import pixel_video
    return pixel_video


def write_trace(path, video, bins=3, level=2.0, step=None):
    step = step or 1 / (video.STEPS_PER_CYCLE * video.FREQUENCY_HZ)
    count = bins * video.CYCLES_PER_BIN * video.STEPS_PER_CYCLE + 1
    lines = []
    for index in range(count):
        time_s = index * step
        carrier = 0.5 * math.sin(2 * math.pi * video.FREQUENCY_HZ * time_s)
        lines.append(f"{time_s:.9e} {level + carrier:.9e} {time_s:.9e} {1e9 * time_s:.9e}")
    return write_lines(path, lines)


def test_bins_take_out_the_carrier(video, tmp_path):
    step = 1 / (video.STEPS_PER_CYCLE * video.FREQUENCY_HZ)
    trace = video.read_trace(write_trace(tmp_path / "trace.txt", video, level=-3.0))
    times, levels, vbd = video.decimate(*trace, step)
    bin_s = video.CYCLES_PER_BIN / video.FREQUENCY_HZ

    assert len(times) == 3
    assert levels == pytest.approx([-3.0] * 3, abs=1e-6)
    assert times == pytest.approx([(number + 0.5) * bin_s + step / 2 for number in range(3)], rel=1e-6)
    assert vbd == pytest.approx(1e9 * times, rel=1e-6)


def test_uneven_grid_fails(video, tmp_path):
    trace = video.read_trace(write_trace(tmp_path / "trace.txt", video, step=0.9e-12))
    with pytest.raises(video.RunError, match="even grid"):
        video.decimate(*trace, 1 / (video.STEPS_PER_CYCLE * video.FREQUENCY_HZ))


@pytest.mark.parametrize("lines", [[], ["0 1 0"], ["0 1 0 0.5", "1e-12 1.0x 1e-12 0.5"], ["0 1 0 0.5", "1e-12 nan 1e-12 0.5"],
                                   ["0 1 0 0.5", "1e-12 1 2e-12 0.5"]],
                         ids=["empty", "three columns", "garbled", "nan", "times differ"])
def test_bad_trace_fails(video, tmp_path, lines):
    with pytest.raises(video.RunError):
        video.read_trace(write_lines(tmp_path / "trace.txt", lines))


def test_short_trace_fails(video, tmp_path):
    step = 1 / (video.STEPS_PER_CYCLE * video.FREQUENCY_HZ)
    trace = video.read_trace(write_lines(tmp_path / "trace.txt", ["0 1 0 0.5", f"{step:.9e} 1 {step:.9e} 0.5"]))
    with pytest.raises(video.RunError, match="fewer than one bin"):
        video.decimate(*trace, step)
