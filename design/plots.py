#!/usr/bin/env python3
# ==============================================================================
# plots.py : datasheet pictures from benches, model runs and records
# ==============================================================================

import csv
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import fit         # noqa: E402
import records     # noqa: E402
import tune_match  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT       = tune_match.ROOT
OUTPUT     = ROOT / "doc/img"
RECORDS    = ROOT / "doc/records"
COLOURS    = {"tt": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:red"}
METADATA   = {"Software": "design/plots.py (make plots)"}

# Wake: en edge, settled window and the 2 % row from 50 ns after the edge
EDGE        = 100e-9
SETTLED     = 1e-6
RECORD_END  = 1.1e-6
WAKE_ROW    = 50e-9
BAND_PCT    = 2.0
WAKE_SHOWN  = (90, 250)

# Model runs
MODEL_BAND  = (100e9, 200e9)

COMPRESSION_COLUMNS = ["corner", "source", "gain_db", "input_p1db_dbm", "output_p1db_dbm", "status"]
LEVEL_COLUMNS       = ["corner", "source", "source_dbm", "output_dbm"]
SOURCES             = ("model", "transistors")


# ------------------------------------------------------------------------------
# Extracted core
# ------------------------------------------------------------------------------

def run(text, folder, data):
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    path = folder / data
    if done.returncode or not path.exists():
        raise SystemExit(f"ngspice failed in {folder}:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    table = np.loadtxt(path)
    path.unlink()
    return table


def wake_current(folder, corner):
    """Supply current in mA against time in ns, and the settled current."""
    control = "tran 0.1n 1.1u\nlinearize\nlet idd = -i(vsup)\nwrdata wake.dat idd"
    table = run(tune_match.bench_deck("wake.sp", corner, folder, control), folder, "wake.dat")
    time, idd = table[:, 0], table[:, 1]
    step = time[1] - time[0]

    # A run that stops early has no settled window.
    if time[-1] < RECORD_END - step:
        raise SystemExit(f"wake at {corner}: the transient ends at {time[-1] * 1e9:.1f} ns, before 1.1 us")
    settled = float(np.mean(idd[time >= SETTLED - step / 2]))
    return time * 1e9, idd * 1e3, settled * 1e3


def extracted_core():
    figure, (gain, match) = plt.subplots(1, 2, figsize=(8, 3.2))
    noise_figure, noise = plt.subplots(figsize=(4, 3.2))
    wake_figure, (wake, settling) = plt.subplots(1, 2, figsize=(8, 3.2))
    if not tune_match.EXTRACTED.exists():
        raise SystemExit(f"{tune_match.EXTRACTED} is missing: run make extract first")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        tune_match.spiceinit(folder)
        for cell in tune_match.CELLS + ["lna_top"]:
            (folder / f"{cell}.spice").write_text((ROOT / f"cells/{cell}.spice").read_text())
        (folder / "lna_core.spice").write_text(tune_match.EXTRACTED.read_text())
        for corner, colour in COLOURS.items():
            sp = run(tune_match.bench_deck("sp_on.sp", corner, folder, "sp lin 191 100e9 190e9\nwrdata sp.dat db(s_2_1) db(s_1_1)"), folder, "sp.dat")
            gain.plot(sp[:, 0] / 1e9, sp[:, 1], color=colour, label=corner)
            match.plot(sp[:, 0] / 1e9, sp[:, 3], color=colour, label=corner)
            control = ("noise v(rfout) vsrc lin 31 120e9 160e9\nsetplot noise1\n"
                       "let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))\nwrdata nf.dat nf")
            nf = run(tune_match.bench_deck("noise.sp", corner, folder, control), folder, "nf.dat")
            noise.plot(nf[:, 0] / 1e9, nf[:, 1], color=colour, label=corner)

            time_ns, idd_ma, settled_ma = wake_current(folder, corner)
            shown = (time_ns >= WAKE_SHOWN[0]) & (time_ns <= WAKE_SHOWN[1])
            wake.plot(time_ns[shown], idd_ma[shown], color=colour, label=corner)
            wake.axhspan(settled_ma * (1 - BAND_PCT / 100), settled_ma * (1 + BAND_PCT / 100), color=colour, alpha=0.3,
                         linewidth=0)
            settling.plot(time_ns[shown], 100 * (idd_ma[shown] / settled_ma - 1), color=colour, label=corner)

    # S-parameters
    for axis, title, limit in ((gain, "S21 (dB)", (15, 12)), (match, "S11 (dB)", (-7, -7))):
        axis.axvspan(130, 150, color="0.9")
        axis.axhline(limit[1], color="k", linestyle=":", linewidth=0.8)
        axis.set(xlabel="Frequency (GHz)", ylabel=title)
        axis.grid(True, linewidth=0.3)
    gain.legend(fontsize=7)
    figure.suptitle("Extracted core, make plots", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT / "sparameters.png", dpi=90, metadata=METADATA)

    # Noise figure
    noise.axhline(10, color="k", linestyle=":", linewidth=0.8)
    noise.set(xlabel="Frequency (GHz)", ylabel="Noise figure (dB)", title="Extracted core, make plots")
    noise.title.set_fontsize(8)
    noise.grid(True, linewidth=0.3)
    noise.legend(fontsize=7)
    noise_figure.tight_layout()
    noise_figure.savefig(OUTPUT / "noise.png", dpi=90, metadata=METADATA)

    # Wake
    row_ns = (EDGE + WAKE_ROW) * 1e9
    settling.axhspan(-BAND_PCT, BAND_PCT, color="0.9")
    for axis in (wake, settling):
        axis.axvline(EDGE * 1e9, color="k", linestyle=":", linewidth=0.8)
        axis.axvline(row_ns, color="k", linestyle="--", linewidth=0.8)
        axis.text(row_ns + 2, 0.04, "50 ns after en", transform=axis.get_xaxis_transform(), fontsize=7)
        axis.set(xlim=WAKE_SHOWN, xlabel="Time (ns)")
        axis.grid(True, linewidth=0.3)
    wake.set(ylabel="Supply current (mA)")
    settling.set(ylabel="Error from settled current (%)", ylim=(-3 * BAND_PCT, 3 * BAND_PCT))
    wake.legend(fontsize=7, loc="lower right")
    wake_figure.suptitle(f"Extracted core, make plots (bands: settled current \u00b1{BAND_PCT:g} %)", fontsize=8)
    wake_figure.tight_layout()
    wake_figure.savefig(OUTPUT / "wake.png", dpi=90, metadata=METADATA)


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def model_curves(corner):
    """S21 of the transistors and of the model in the band, from a fresh
    model bench run. A bench that misses its row stops the plots too."""
    try:
        folder = records.fitted("plots", corner)
    except records.RecordError as error:
        raise SystemExit(str(error)) from None
    curves = {}
    for source, name in (("transistors", "transistor_sp.txt"), ("model", "model_sp.txt")):
        try:
            freq, _, s21, _ = fit.read_sparameters(folder / name)
        except fit.FitError as error:
            raise SystemExit(f"the model bench at {corner} left no usable S-parameters: {error}") from None
        band = (freq >= MODEL_BAND[0]) & (freq <= MODEL_BAND[1])
        if np.count_nonzero(band) < 2:
            raise SystemExit(f"{folder / name}: no sweep between 100 and 200 GHz")
        curves[source] = (freq[band], 20 * np.log10(abs(s21[band])))
    if not np.array_equal(curves["model"][0], curves["transistors"][0]):
        raise SystemExit(f"{folder}: the model and transistor sweeps differ")
    return curves


def model_runs():
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = {corner: pool.submit(model_curves, corner) for corner in COLOURS}
    return {corner: future.result() for corner, future in runs.items()}


def model_s21(curves):
    figure, (gain, error) = plt.subplots(2, 1, figsize=(5, 4), sharex=True, height_ratios=(3, 1.2))
    for corner, colour in COLOURS.items():
        freq, model_db = curves[corner]["model"]
        transistor_db = curves[corner]["transistors"][1]
        gain.plot(freq / 1e9, model_db, color=colour, label=corner)
        gain.plot(freq / 1e9, transistor_db, color=colour, linestyle="none", marker="o", markersize=3,
                  markevery=5)
        error.plot(freq / 1e9, model_db - transistor_db, color=colour, linewidth=1)

    styles = [Line2D([], [], color="0.3", label="model"),
              Line2D([], [], color="0.3", linestyle="none", marker="o", markersize=3, label="transistors")]
    for axis in (gain, error):
        axis.axvspan(130, 150, color="0.9")
        axis.grid(True, linewidth=0.3)
    gain.set(ylabel="S21 (dB)", xlim=(MODEL_BAND[0] / 1e9, MODEL_BAND[1] / 1e9),
             title="Model and extracted core, make plots")
    gain.title.set_fontsize(8)
    gain.legend(handles=gain.get_legend_handles_labels()[0] + styles, fontsize=7, loc="lower center")
    error.set(xlabel="Frequency (GHz)", ylabel="Model error (dB)")
    figure.tight_layout()
    figure.savefig(OUTPUT / "model_s21.png", dpi=90, metadata=METADATA)


# ------------------------------------------------------------------------------
# Compression records
# ------------------------------------------------------------------------------

def read_record(name, columns):
    path = RECORDS / name
    if not path.exists():
        raise SystemExit(f"{path} is missing: run make compression first")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise SystemExit(f"{path}: no comment line first, so not a record of make compression")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != columns:
        raise SystemExit(f"{path}: the columns are not {','.join(columns)}")
    return path, rows[1:]


def compression_records():
    """Level sweeps and 1 dB points, by corner and source."""
    path, rows = read_record("compression_levels.csv", LEVEL_COLUMNS)
    levels = {}
    for number, row in enumerate(rows, start=3):
        try:
            corner, source, source_dbm, output_dbm = row
            point = (float(source_dbm), float(output_dbm))
        except ValueError:
            raise SystemExit(f"{path}:{number}: unreadable row {','.join(row)}") from None
        if corner not in COLOURS or source not in SOURCES:
            raise SystemExit(f"{path}:{number}: unknown corner or source in {','.join(row)}")
        levels.setdefault((corner, source), []).append(point)

    path, rows = read_record("compression.csv", COMPRESSION_COLUMNS)
    points = {}
    for number, row in enumerate(rows, start=3):
        if len(row) != len(COMPRESSION_COLUMNS):
            raise SystemExit(f"{path}:{number}: unreadable row {','.join(row)}")
        corner, source, _, input_dbm, output_dbm, status = row
        if status != "measured":
            raise SystemExit(f"{path}:{number}: {corner} has no 1 dB point ({status}): run make compression again")
        if corner not in COLOURS or source not in SOURCES:
            raise SystemExit(f"{path}:{number}: unknown corner or source in {','.join(row)}")
        try:
            points[(corner, source)] = (float(input_dbm), float(output_dbm))
        except ValueError:
            raise SystemExit(f"{path}:{number}: unreadable row {','.join(row)}") from None

    if not levels or set(levels) != set(points):
        raise SystemExit("doc/records/compression.csv and compression_levels.csv hold different curves: "
                         "run make compression again")
    return {key: np.array(sorted(value)) for key, value in levels.items()}, points


def compression(levels, points):
    figure, axis = plt.subplots(figsize=(5, 3.6))
    for (corner, source), curve in sorted(levels.items()):
        colour = COLOURS[corner]
        one_db = points[(corner, source)]
        if source == "model":
            axis.plot(curve[:, 0], curve[:, 1], color=colour)
            axis.plot(*one_db, color=colour, linestyle="none", marker="D", markersize=8, markerfacecolor="white")
        else:
            axis.plot(curve[:, 0], curve[:, 1], color=colour, linestyle="none", marker="o", markersize=3)
            axis.plot(*one_db, color=colour, linestyle="none", marker="*", markersize=7, markeredgecolor="k",
                      markeredgewidth=0.5)

    corners = [Line2D([], [], color=colour, label=corner) for corner, colour in COLOURS.items()
               if (corner, "model") in levels or (corner, "transistors") in levels]
    styles = [Line2D([], [], color="0.3", label="model"),
              Line2D([], [], color="0.3", linestyle="none", marker="o", markersize=3, label="transistors"),
              Line2D([], [], color="0.3", linestyle="none", marker="D", markersize=8, markerfacecolor="white",
                     label="1 dB point, model"),
              Line2D([], [], color="0.3", linestyle="none", marker="*", markersize=7, markeredgecolor="k",
                     markeredgewidth=0.5, label="1 dB point, transistors")]
    axis.legend(handles=corners + styles, fontsize=7, loc="upper left")
    axis.set(xlabel="Available source power at 140 GHz (dBm)", ylabel="Output power (dBm)",
             title="Model records, make compression")
    axis.title.set_fontsize(8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT / "compression.png", dpi=90, metadata=METADATA)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)

    # The records are checked first to avoid a long run that fails at the end.
    levels, points = compression_records()

    extracted_core()
    model_s21(model_runs())
    compression(levels, points)


if __name__ == "__main__":
    sys.exit(main())
