# ==============================================================================
# test_crossings_mismatch.py : verdicts and statistics of the corner jobs
# ==============================================================================

import csv
import math
import sys
import textwrap

import pytest


@pytest.fixture(scope="module")
def jobs(request):
    with pytest.MonkeyPatch.context() as patch:
        patch.syspath_prepend(str(request.path.parents[1] / "design"))
        import crossings
        import mismatch
    return crossings, mismatch


@pytest.fixture(scope="module")
def crossings(jobs):
    return jobs[0]


@pytest.fixture(scope="module")
def mismatch(jobs):
    return jobs[1]


VALUES_HEADER = "row,where,value,unit,netlist"


def write_lines(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("figure, value, bound, word", [
    ("vbc1_v",           0.02,    "-0.15 to 0.3",  "met"),
    ("vbc2_v",           0.3,     "-0.15 to 0.3",  "met"),
    ("vbc3_v",           -0.15,   "-0.15 to 0.3",  "met"),
    ("vbc1_v",           0.31,    "-0.15 to 0.3",  "missed"),
    ("vbc3_v",           -0.16,   "-0.15 to 0.3",  "missed"),
    ("mu_min",           1.00003, "above 1",       "met"),
    ("mu_min",           1.0,     "above 1",       "missed"),
    ("kick_decay",       0.25,    "at most 0.25",  "met"),
    ("kick_decay",       0.26,    "at most 0.25",  "missed"),
    ("idd_off_ua",       0.377,   "at most 2",     "met"),
    ("idd_off_ua",       2.01,    "at most 2",     "missed"),
    ("settle_error_pct", 2.5,     "at most 2",     "missed"),
    ("iref_headroom_v",  0.15,    "at least 0.15", "met"),
    ("iref_headroom_v",  0.149,   "at least 0.15", "missed"),
    ("s21_140_db",       5.37,    "",              "measured"),
    ("nf_140_db",        12.0,    "",              "measured"),
    ("resp_kv_w",        27.0,    "",              "measured"),
    ("nep_1m_pw",        2.8,     "",              "measured"),
])
def test_verdicts(crossings, figure, value, bound, word):
    assert crossings.verdict(figure, value) == (bound, word)


@pytest.mark.parametrize("figure", ["vbc1_v", "mu_min", "s21_min_db"])
def test_nan_has_no_verdict(crossings, figure):
    with pytest.raises(crossings.RunError):
        crossings.verdict(figure, math.nan)


# ------------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------------

def test_reads_values(crossings, tmp_path):
    path = write_lines(tmp_path / "values.csv", [
        VALUES_HEADER,
        "gain_typ,hot,13.73148,dB,schematic",
        "s21_140_stretch,hot,13.73148,dB,schematic",
        "idd_off_hot,hot temp=85.0,0.377,uA,layout",
        "mu_enabled,hot,1.0000341533,,configured",
    ])
    values = crossings.read_values(path)
    rows = {"sp_on.s21_140_db": ["gain_typ", "s21_140_stretch"], "off.idd_off_ua": ["idd_off_hot"]}

    assert crossings.pick(values, rows["sp_on.s21_140_db"], "hot") == values[0]
    assert crossings.pick(values, rows["off.idd_off_ua"], "hot temp=85").netlist == "extracted"
    assert values[3].value == 1.0000341533
    assert values[3].netlist == "extracted"


@pytest.mark.parametrize("lines", [
    [],
    ["row,where,value,unit"],
    [VALUES_HEADER, "gain_typ,hot,13.7,dB"],
    [VALUES_HEADER, "gain_typ,hot,13.7l,dB,schematic"],
    [VALUES_HEADER, "gain_typ,hot,nan,dB,schematic"],
    [VALUES_HEADER, "gain_typ,hot,13.7,dB,drawn"],
], ids=["empty", "short header", "short row", "garbled number", "nan", "unknown netlist"])
def test_bad_values_raise(crossings, tmp_path, lines):
    with pytest.raises(crossings.RunError):
        crossings.read_values(write_lines(tmp_path / "values.csv", lines))


def test_missing_values_raise(crossings, tmp_path):
    with pytest.raises(crossings.RunError):
        crossings.read_values(tmp_path / "values.csv")


def test_pick_refuses_missing_and_disagreeing(crossings, tmp_path):
    values = crossings.read_values(write_lines(tmp_path / "values.csv", [
        VALUES_HEADER,
        "gain_typ,hot,13.7,dB,schematic",
        "s21_140_stretch,hot,13.9,dB,schematic",
        "s21_140_stretch,cold,9.2,dB,schematic",
    ]))
    with pytest.raises(crossings.RunError, match="disagree"):
        crossings.pick(values, ["gain_typ", "s21_140_stretch"], "hot")
    with pytest.raises(crossings.RunError, match="no value"):
        crossings.pick(values, ["gain_typ"], "cold")
    with pytest.raises(crossings.RunError, match="no value"):
        crossings.pick(values, ["s21_140_stretch"], "cold temp=85")
    with pytest.raises(crossings.RunError, match="no row"):
        crossings.pick(values, [], "hot")


def test_missing_figure_is_a_failed_line(crossings, tmp_path):
    corner = {"name": "hot", "process": "tt", "res": "typ", "cap": "typ", "hbt": "wcs", "vdd": 1.08, "temp": 85}
    values = crossings.read_values(write_lines(tmp_path / "values.csv", [
        VALUES_HEADER,
        "gain_typ,hot,5.37,dB,schematic",
        "s21_band,hot,3.77,dB,schematic",
        "mu_enabled,hot,1.00003,,schematic",
    ]))
    rows = {"sp_on.s21_140_db": ["gain_typ"], "sp_on.s21_min_db": ["s21_band"],
            "sp_on.s11_max_db": ["s11_band"], "sp_on.mu_min": ["mu_enabled"]}

    lines = {line["figure"]: line for line in crossings.bench_lines(corner, "sp_on", {}, values, rows)}
    assert list(lines) == list(crossings.BENCHES["sp_on"])
    assert lines["s21_140_db"]["verdict"] == "measured"
    assert lines["mu_min"]["verdict"] == "met"
    assert lines["s11_max_db"]["verdict"] == "failed"
    assert "value" not in lines["s11_max_db"]


# ------------------------------------------------------------------------------
# Whole crossings job, with a stand-in for signoff
# ------------------------------------------------------------------------------
# The stand-in writes values.csv as signoff does, crashes on kick and never
# gives mu_min.  It simulates the core, switch and regulator extracted and the
# detector from its schematic, and every cell from its schematic under
# --schematic.

FAKE_SIGNOFF = textwrap.dedent("""\
    import argparse, csv, pathlib, sys
    sys.path.insert(0, {design!r})
    import crossings
    parser = argparse.ArgumentParser()
    parser.add_argument("command")
    parser.add_argument("config")
    parser.add_argument("bench")
    parser.add_argument("--corner")
    parser.add_argument("--samples")
    parser.add_argument("--at")
    parser.add_argument("-j")
    parser.add_argument("--out")
    parser.add_argument("--schematic", action="store_true")
    arguments = parser.parse_args()
    if arguments.bench == "kick":
        print("Traceback: deliberate crash")
        sys.exit(3)
    rows = crossings.rows_by_figure(crossings.load_config(arguments.config)["spec"])
    where = arguments.corner + (" " + arguments.at.replace("=85", "=85.0") if arguments.at else "")
    folder = pathlib.Path(arguments.out) / "spec"
    run = folder / arguments.bench / arguments.corner
    run.mkdir(parents=True)
    cells = ""
    for cell in ("lna_core", "lna_switch", "lna_feed"):
        cells += "" if arguments.schematic else "* " + cell + ", extracted by Magic\\n"
        cells += ".subckt " + cell + " x\\n.ends " + cell + "\\n"
    cells += ".subckt lna_det in\\n.ends lna_det\\n" if arguments.bench == "detect" else ""
    (run / "cells.spice").write_text(cells)
    with open(folder / "values.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        for figure, names in rows.items():
            if figure.startswith(arguments.bench + ".") and figure != "sp_on.mu_min":
                table.writerows([name, where, 0.1, "", "schematic"] for name in names)
    sys.exit(1)
""")


def read_table(path):
    text = path.read_text()
    return text, list(csv.DictReader(line for line in text.splitlines() if not line.startswith("#")))


HOT = ['[[corner]]', 'name = "hot"', 'process = "tt"', 'vdd = 1.08', 'temp = 85',
       'res = "typ"', 'cap = "typ"', 'hbt = "wcs"']
COLD = ['[[corner]]', 'name = "cold"', 'process = "ss"', 'vdd = 1.32', 'temp = -20',
        'res = "wcs"', 'cap = "wcs"', 'hbt = "wcs"']


def write_job(crossings, tmp_path, macro_corners=HOT, pixel_corners=HOT):
    fake = tmp_path / "fake_signoff.py"
    fake.write_text(FAKE_SIGNOFF.format(design=str(crossings.ROOT / "design")))
    config = write_lines(tmp_path / "crossings.toml", ['include = "signoff/lna.toml"', *macro_corners])
    pixel = write_lines(tmp_path / "crossings_pixel.toml", ['include = "signoff/pixel.toml"', *pixel_corners])
    return {"config": str(config), "pixel": str(pixel), "table": tmp_path / "crossings.csv",
            "run_dir": tmp_path / "runs", "signoff": (sys.executable, str(fake))}


def test_crossings_job_writes_every_line_and_fails(crossings, tmp_path):
    job = write_job(crossings, tmp_path)
    status = crossings.main(**job)
    text, lines = read_table(job["table"])
    verdicts = {(line["bench"], line["figure"]): line["verdict"] for line in lines}
    netlists = {line["bench"]: line["netlist"] for line in lines if line["value"]}

    assert status == 1
    assert text.startswith("# generated by make crossings (design/crossings.py)")
    assert len(lines) == len(verdicts) == sum(map(len, crossings.FIGURES.values()))
    assert verdicts[("kick", "kick_decay")] == "failed"
    assert verdicts[("sp_on", "mu_min")] == "failed"
    assert verdicts[("bias", "vbc1_v")] == "met"
    assert verdicts[("bias", "iref_headroom_v")] == "missed"
    assert verdicts[("off", "idd_off_ua")] == "met"
    assert [verdicts[("detect", figure)] for figure in crossings.PIXEL_BENCHES["detect"]] == ["measured"] * 3
    assert "signoff exited with 3" in text
    drawn = "schematic, core extracted, switch extracted, regulator extracted"
    assert netlists.pop("detect") == drawn + ", detector schematic"
    assert set(netlists.values()) == {drawn}


def test_one_crossing_and_bench(crossings, tmp_path):
    job = write_job(crossings, tmp_path, macro_corners=HOT + COLD, pixel_corners=HOT + COLD)
    status = crossings.main(**job, only=["cold"], benches=["detect"], schematic=True)
    text, lines = read_table(job["table"])

    assert status == 0
    assert [(line["crossing"], line["bench"]) for line in lines] == [("cold", "detect")] * 3
    assert {line["netlist"] for line in lines} == {"schematic, core schematic, switch schematic, regulator schematic, "
                                                   "detector schematic"}
    assert "--schematic" in text


@pytest.mark.parametrize("options", [{"only": ["warm"]}, {"benches": ["detector"]}], ids=["crossing", "bench"])
def test_unknown_selection_stops(crossings, tmp_path, options):
    job = write_job(crossings, tmp_path)
    with pytest.raises(SystemExit, match="no crossing or bench"):
        crossings.main(**job, **options)


@pytest.mark.parametrize("pixel_corners", [HOT + COLD, COLD, [line.replace("1.08", "1.2") for line in HOT]],
                         ids=["extra", "other", "other supply"])
def test_pixel_crossings_must_match(crossings, tmp_path, pixel_corners):
    job = write_job(crossings, tmp_path, pixel_corners=pixel_corners)
    with pytest.raises(SystemExit, match="different crossings"):
        crossings.main(**job)
    assert not job["table"].exists()


def test_design_crossings_agree(crossings):
    macro = crossings.read_toml(crossings.CONFIG)["corner"]
    assert len(macro) == 6
    assert crossings.read_toml(crossings.PIXEL)["corner"] == macro


# ------------------------------------------------------------------------------
# Core netlist of a run
# ------------------------------------------------------------------------------

def write_cells(folder, extracted):
    text = ("* lna_core, extracted by Magic\n" if extracted else "") + ".subckt lna_core b1 vss\n.ends lna_core\n"
    return write_lines(folder / "cells.spice", text.splitlines())


@pytest.mark.parametrize("kinds, expected", [([True], "extracted"), ([False], "schematic"),
                                             ([True, True], "extracted")])
def test_core_netlist_known(crossings, tmp_path, kinds, expected):
    for number, extracted in enumerate(kinds):
        write_cells(tmp_path / "spec" / "bias" / f"tt_sample_{number}", extracted)
    assert crossings.core_netlist(tmp_path) == expected


@pytest.mark.parametrize("kinds", [[True, False], [False, True]], ids=["extracted first", "schematic first"])
def test_core_netlist_mixed_fails(crossings, tmp_path, kinds):
    for number, extracted in enumerate(kinds):
        write_cells(tmp_path / "spec" / "bias" / f"tt_sample_{number}", extracted)
    with pytest.raises(crossings.RunError, match="disagree"):
        crossings.core_netlist(tmp_path)


@pytest.mark.parametrize("extracted, expected", [(True, "extracted"), (False, "schematic")])
def test_detector_netlist(crossings, tmp_path, extracted, expected):
    marker = ["* lna_det, extracted by Magic"] if extracted else []
    write_lines(tmp_path / "spec" / "detect" / "tt" / "cells.spice",
                ["* lna_core, extracted by Magic", ".subckt lna_core b1", ".ends lna_core",
                 *marker, ".subckt lna_det in", ".ends lna_det"])
    assert crossings.cell_netlist(tmp_path, "lna_det") == expected
    assert crossings.core_netlist(tmp_path) == "extracted"


def test_detector_netlist_missing_fails(crossings, tmp_path):
    write_cells(tmp_path / "spec" / "detect" / "tt", True)
    with pytest.raises(crossings.RunError, match="no lna_det"):
        crossings.cell_netlist(tmp_path, "lna_det")


def test_core_netlist_missing_fails(crossings, tmp_path):
    with pytest.raises(crossings.RunError, match="no cells.spice"):
        crossings.core_netlist(tmp_path)
    write_lines(tmp_path / "spec" / "bias" / "tt" / "cells.spice", [".subckt lna_switch en", ".ends"])
    with pytest.raises(crossings.RunError, match="no lna_core"):
        crossings.core_netlist(tmp_path)


def test_missing_signoff_fails(crossings, tmp_path):
    with pytest.raises(crossings.RunError, match="not installed"):
        crossings.run_signoff(["x.toml", "bias"], tmp_path / "out", signoff=(str(tmp_path / "no_such_tool"),))


def test_hung_signoff_fails(crossings, tmp_path):
    hung = (sys.executable, "-c", "import time; time.sleep(30)")
    with pytest.raises(crossings.RunError, match="timed out"):
        crossings.run_signoff(["x.toml", "bias"], tmp_path / "out", signoff=hung, timeout=0.5)


def test_stale_values_are_not_read(crossings, tmp_path):
    write_lines(tmp_path / "out" / "spec" / "values.csv", [VALUES_HEADER, "gain_typ,hot,13.7,dB,schematic"])
    with pytest.raises(crossings.RunError, match="values.csv"):
        crossings.run_signoff(["x.toml", "bias"], tmp_path / "out", signoff=(sys.executable, "-c", "pass"))


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0, 4.0], [4.0, 3.0, 2.0, 1.0], [3.0, 1.0, 4.0, 2.0]],
                         ids=["rising", "falling", "shuffled"])
def test_statistics_known_answer(mismatch, values):
    found = mismatch.statistics(values)
    assert found["samples"] == 4
    assert found["mean"] == pytest.approx(2.5)
    assert found["sigma"] == pytest.approx(math.sqrt(5 / 3))
    assert found["sigma_over_mean"] == pytest.approx(math.sqrt(5 / 3) / 2.5)
    assert found["least"] == 1.0
    assert found["greatest"] == 4.0


def test_statistics_of_negative_mean(mismatch):
    found = mismatch.statistics([-0.1, -0.3])
    assert found["mean"] == pytest.approx(-0.2)
    assert found["sigma_over_mean"] == pytest.approx(math.sqrt(0.02) / 0.2)
    assert (found["least"], found["greatest"]) == (-0.3, -0.1)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], [1.0, math.inf]],
                         ids=["empty", "one", "nan", "inf"])
def test_bad_statistics_raise(mismatch, values):
    with pytest.raises(mismatch.RunError):
        mismatch.statistics(values)


# ------------------------------------------------------------------------------
# Run logs and sample folders
# ------------------------------------------------------------------------------

LOG = ["Note: no compatibility mode selected!",
       "s21_min_db          =  1.136832e+01 at=  1.500000e+11",
       "s21_140_db          =  1.373148e+01",
       "mu_min = 1.0000341533e+00"]


def test_reads_log_figures(mismatch, tmp_path):
    path = write_lines(tmp_path / "run.log", LOG + ["s21_140_db = 1.373148e+01"])
    assert mismatch.read_log_figure(path, "s21_140_db") == 13.73148
    assert mismatch.read_log_figure(path, "mu_min") == 1.0000341533
    assert mismatch.read_log_figure(path, "s21_min_db") == 11.36832


@pytest.mark.parametrize("lines", [
    LOG[:1],
    LOG + ["s21_140_db = 1.4e+01"],
    [LOG[0], "s21_140_db = 1.37314B+01"],
    [LOG[0], "s21_140_db = nan"],
], ids=["missing", "printed twice unequal", "garbled", "nan"])
def test_bad_logs_raise(mismatch, tmp_path, lines):
    with pytest.raises(mismatch.RunError):
        mismatch.read_log_figure(write_lines(tmp_path / "run.log", lines), "s21_140_db")


def write_samples(folder, corner, count, netlist="schematic", skip_listing=None, listed_offset=0.0):
    """Sample folders of bench sp_on with s21_140_db = sample number, and their values.csv."""
    listing = [VALUES_HEADER]
    for number in range(1, count + 1):
        write_lines(folder / "spec" / "sp_on" / f"{corner}_sample_{number}" / "run.log",
                    [f"s21_140_db          =  {number:e}"])
        if number != skip_listing:
            listing.append(f"s21_140_mismatch,{corner} sample {number},{number + listed_offset},dB,{netlist}")
    return write_lines(folder / "spec" / "values.csv", listing)


@pytest.fixture
def row(mismatch):
    return mismatch.Sampled("s21_140_mismatch", "sp_on", "s21_140_db", ("tt",), "dB")


def test_window_verdict_at_three_sigma(mismatch):
    row = mismatch.Sampled("vbc1_mismatch", "bias", "vbc1_v", ("slow_cold",), "V", 4)
    inside = mismatch.measured_line(row, "slow_cold", [0.10, 0.12, 0.14, 0.16], "extracted")
    assert inside["verdict"] == "met"
    assert float(inside["mean_plus_3sigma"]) == pytest.approx(0.13 + 3*math.sqrt(0.002/3), rel=1e-5)

    # Every sample lies inside the window, but mean plus three sigma does not.
    wide = mismatch.measured_line(row, "slow_cold", [0.02, 0.29, 0.02, 0.29], "extracted")
    assert wide["verdict"] == "missed"
    low = mismatch.measured_line(row, "slow_cold", [-0.10, -0.02, -0.10, -0.02], "extracted")
    assert low["verdict"] == "missed"


def test_no_verdict_without_a_window(mismatch):
    row = mismatch.Sampled("s21_140_mismatch", "sp_on", "s21_140_db", ("tt",), "dB", 4)
    line = mismatch.measured_line(row, "tt", [11.0, 10.0, 12.0, 11.5], "extracted")
    assert (line.get("bound", ""), line.get("verdict", "")) == ("", "")


def test_twenty_samples_are_read(mismatch, crossings, row, tmp_path):
    values = crossings.read_values(write_samples(tmp_path, "tt", 20, netlist="layout"))
    figures, netlist = mismatch.sample_figures(tmp_path, row, "tt", values)
    assert sorted(figures) == list(range(1, 21))
    assert netlist == "extracted"

    line = mismatch.measured_line(row, "tt", figures, netlist)
    assert (line["mean"], line["least"], line["greatest"], line["samples"]) == ("10.5", "1", "20", 20)


def test_samples_of_another_corner_are_not_counted(mismatch, crossings, row, tmp_path):
    write_samples(tmp_path, "slow_cold", 20)
    values = crossings.read_values(write_samples(tmp_path, "tt", 19))
    with pytest.raises(mismatch.RunError, match="19 samples"):
        mismatch.sample_figures(tmp_path, row, "tt", values)


@pytest.mark.parametrize("options, message", [
    ({"skip_listing": 7}, "0 values"),
    ({"listed_offset": 0.5}, "run.log gives"),
], ids=["voided sample", "log against values.csv"])
def test_inconsistent_samples_raise(mismatch, crossings, row, tmp_path, options, message):
    values = crossings.read_values(write_samples(tmp_path, "tt", 20, **options))
    with pytest.raises(mismatch.RunError, match=message):
        mismatch.sample_figures(tmp_path, row, "tt", values)


def test_missing_run_folders_raise(mismatch, row, tmp_path):
    with pytest.raises(mismatch.RunError, match="no run folders"):
        mismatch.sample_figures(tmp_path, row, "tt", [])


# ------------------------------------------------------------------------------
# Whole mismatch job, with a stand-in for signoff
# ------------------------------------------------------------------------------
# The stand-in leaves every sample asked for, but one short at slow_cold.

FAKE_SAMPLER = textwrap.dedent("""\
    import argparse, pathlib, sys
    sys.path.insert(0, {design!r})
    import mismatch
    parser = argparse.ArgumentParser()
    parser.add_argument("command")
    parser.add_argument("config")
    parser.add_argument("bench")
    parser.add_argument("--corner")
    parser.add_argument("--samples", type=int)
    parser.add_argument("-j")
    parser.add_argument("--out")
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out)
    listing = ["row,where,value,unit,netlist"]
    for row in mismatch.sampled_rows(arguments.config):
        if row.bench != arguments.bench or row.samples != arguments.samples:
            continue
        for corner in [corner for corner in row.corners if corner == arguments.corner]:
            for number in range(1, arguments.samples + (corner != "slow_cold")):
                folder = out / "spec" / row.bench / f"{{corner}}_sample_{{number}}"
                folder.mkdir(parents=True, exist_ok=True)
                with open(folder / "run.log", "a") as log:
                    log.write(f"{{row.figure}} = {{number}}.0\\n")
                (folder / "cells.spice").write_text("".join(f".subckt {{cell}} x\\n.ends {{cell}}\\n"
                                                            for cell in ("lna_core", "lna_switch", "lna_feed")))
                listing.append(f"{{row.name}},{{corner}} sample {{number}},{{number}},{{row.unit}},schematic")
    (out / "spec" / "values.csv").write_text("\\n".join(listing) + "\\n")
""")


def test_mismatch_job_fails_on_short_samples(mismatch, tmp_path):
    fake = tmp_path / "fake_signoff.py"
    fake.write_text(FAKE_SAMPLER.format(design=str(mismatch.ROOT / "design")))
    table = tmp_path / "mismatch.csv"

    status = mismatch.main(table=table, run_dir=tmp_path / "runs", signoff=(sys.executable, str(fake)))
    text, rows = read_table(table)
    lines = {(line["figure"], line["corner"]): line for line in rows}
    gain = lines[("sp_on.s21_140_db", "tt")]

    sampled = mismatch.sampled_rows(mismatch.CONFIG)
    places = [(f"{row.bench}.{row.figure}", corner) for row in sampled for corner in row.corners]
    counts = {f"{row.bench}.{row.figure}": row.samples for row in sampled}

    assert status == 1
    assert text.startswith("# generated by make mismatch (design/mismatch.py)")
    assert sorted(lines) == sorted(places)
    assert [gain[key] for key in ("samples", "mean", "sigma", "sigma_over_mean")] == ["20", "10.5", "5.91608", "0.5634"]
    for place, line in lines.items():
        short = place[1] == "slow_cold"
        assert line["status"] == ("failed" if short else "measured"), place
        assert (f"{counts[place[0]] - 1} samples" in line["note"]) == short, place
