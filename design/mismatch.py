#!/usr/bin/env python3
# ==============================================================================
# mismatch.py : mismatch spread of gain, noise, power and headroom
# ==============================================================================

import math
import re
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings  # noqa: E402
from crossings import RunError  # noqa: E402

ROOT    = crossings.ROOT
CONFIG  = "design/mismatch.toml"
TABLE   = ROOT / "doc" / "mismatch.csv"
RUN_DIR = ROOT / "build" / "mismatch"
COMMAND = "make mismatch (design/mismatch.py)"
TYPICAL = "tt"

COLUMNS = ["figure", "corner", "samples", "mean", "sigma", "sigma_over_mean", "least", "greatest",
           "mean_minus_3sigma", "mean_plus_3sigma", "unit", "netlist", "bound", "verdict", "status", "note"]


# ------------------------------------------------------------------------------
# Sampled rows
# ------------------------------------------------------------------------------

class Sampled(NamedTuple):
    name:    str
    bench:   str
    figure:  str
    corners: tuple
    unit:    str
    samples: int = 20


def sampled_rows(config):
    rows = []
    for row in crossings.read_toml(config).get("spec", []):
        if "samples" not in row:
            continue
        samples = row["samples"]
        if not isinstance(samples, int) or isinstance(samples, bool) or samples < 2:
            raise RunError(f"{config}: row {row['name']} has {samples!r} samples, at least 2 are needed")
        bench, _, figure = row["figure"].partition(".")
        rows.append(Sampled(row["name"], bench, figure, tuple(row.get("corners", [TYPICAL])), row.get("unit", ""),
                            samples))
    return rows


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def statistics(values):
    """Mean, sample standard deviation (n - 1), its ratio to the mean, and the extremes."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise RunError(f"{values.size} values, at least 2 are needed")
    if not np.all(np.isfinite(values)):
        raise RunError("a value is not finite")
    mean  = float(values.mean())
    sigma = float(values.std(ddof=1))
    return {"samples": len(values), "mean": mean, "sigma": sigma,
            "sigma_over_mean": sigma / abs(mean) if mean else math.inf,
            "least": float(values.min()), "greatest": float(values.max()),
            "mean_minus_3sigma": mean - 3*sigma, "mean_plus_3sigma": mean + 3*sigma}


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def read_log_figure(path, figure):
    """The value that a run printed as "figure = number", the same each time it was printed."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None

    printed = re.findall(rf"(?m)^{re.escape(figure)}\s*=\s*(\S+)", text)
    if not printed:
        raise RunError(f"{path}: {figure} is not printed")
    numbers = []
    for field in printed:
        try:
            numbers.append(float(field))
        except ValueError:
            raise RunError(f"{path}: {figure} = {field} is not a number") from None
    if not all(map(math.isfinite, numbers)):
        raise RunError(f"{path}: {figure} is not finite")
    if len(set(numbers)) > 1:
        raise RunError(f"{path}: {figure} is printed {len(numbers)} times with different values")
    return numbers[0]


def sample_folders(bench_dir, corner):
    if not Path(bench_dir).is_dir():
        raise RunError(f"{bench_dir}: no run folders")
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = {int(match.group(1)): path for path in Path(bench_dir).iterdir()
             if path.is_dir() and (match := pattern.fullmatch(path.name))}
    return dict(sorted(found.items()))


def sample_figures(out, row, corner, values):
    """Every sample's figure from its run.log, checked against values.csv, and their netlist.

    A sample that signoff voided has no line in values.csv, even where its
    run.log holds a number.
    """
    bench_dir = Path(out) / "spec" / row.bench
    folders = sample_folders(bench_dir, corner)
    if len(folders) != row.samples:
        raise RunError(f"{len(folders)} samples of {row.bench} at {corner} in {bench_dir}, expected {row.samples}")

    figures, netlists = [], set()
    for number, folder in folders.items():
        value = read_log_figure(folder / "run.log", row.figure)
        where = f"{corner} sample {number}"
        listed = [entry for entry in values if entry.row == row.name and entry.where == where]
        if len(listed) != 1:
            raise RunError(f"values.csv has {len(listed)} values of {row.name} at {where}, expected 1")
        if not math.isclose(listed[0].value, value, rel_tol=1e-6, abs_tol=1e-15):
            raise RunError(f"{where}: run.log gives {value:g} and values.csv {listed[0].value:g}")
        figures.append(value)
        netlists.add(listed[0].netlist)
    if len(netlists) != 1:
        raise RunError(f"samples at {corner} mix netlists: {', '.join(sorted(netlists))}")
    return figures, netlists.pop()


# ------------------------------------------------------------------------------
# Lines of the table
# ------------------------------------------------------------------------------

def measured_line(row, corner, figures, netlist):
    """Statistics of one row at one corner.  Where the figure has a window,
    the verdict holds mean less and plus three sigma to it."""
    found = statistics(figures)
    line = {"figure": f"{row.bench}.{row.figure}", "corner": corner, "samples": found["samples"],
            "unit": row.unit, "netlist": netlist, "status": "measured"}
    line |= {key: f"{found[key]:.6g}" for key in ("mean", "sigma", "least", "greatest",
                                                 "mean_minus_3sigma", "mean_plus_3sigma")}
    line["sigma_over_mean"] = f"{found['sigma_over_mean']:.4g}"
    bound = crossings.BOUNDS.get(row.figure)
    if bound is not None:
        held = bound.holds(found["mean_minus_3sigma"]) and bound.holds(found["mean_plus_3sigma"])
        line |= {"bound": bound.text() + " at mean and three sigma", "verdict": "met" if held else "missed"}
    return line


def failed_line(row, corner, reason):
    return {"figure": f"{row.bench}.{row.figure}", "corner": corner, "unit": row.unit,
            "status": "failed", "note": reason}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(config=CONFIG, table=TABLE, run_dir=RUN_DIR, signoff=crossings.SIGNOFF):
    started = time.monotonic()
    try:
        rows = sampled_rows(config)
    except RunError as error:
        raise SystemExit(str(error)) from None
    if not rows:
        raise SystemExit(f"{config} has no row with samples")

    # One signoff sim for each bench, sample count and corner, so a row's
    # count holds exactly where it is asked for.
    lines = []
    groups = dict.fromkeys((row.bench, row.samples, corner) for row in rows for corner in row.corners)
    for bench, samples, corner in groups:
        wanted = [row for row in rows if (row.bench, row.samples) == (bench, samples) and corner in row.corners]
        out = Path(run_dir) / f"{bench}_{corner}_{samples}"
        try:
            values = crossings.run_signoff([config, bench, "--corner", corner, "--samples", str(samples)], out,
                                           signoff)
        except RunError as error:
            lines += [failed_line(row, corner, str(error)) for row in wanted]
            continue
        for row in wanted:
            try:
                lines.append(measured_line(row, corner, *sample_figures(out, row, corner, values)))
            except RunError as error:
                lines.append(failed_line(row, corner, str(error)))
            line = lines[-1]
            print(f"{line['figure']} {corner}: " + (
                f"mean {line['mean']} sigma {line['sigma']} {line['unit']} of {line['samples']} samples"
                if line["status"] == "measured" else "failed"), flush=True)

    header = [f"generated by {COMMAND} from {config}",
              f"each run is signoff sim {config} BENCH --corner CORNER --samples SAMPLES -j {crossings.CORES}"
              f" --out build/mismatch/BENCH_CORNER_SAMPLES",
              "sigma is the sample standard deviation (n - 1) over the fixed-seed samples",
              "a verdict holds mean less and plus three sigma to the figure's window"]
    crossings.write_table(Path(table), lines, header, COLUMNS)

    failed = [line for line in lines if line["status"] == "failed"]
    for line in failed:
        print(f"FAILED: {line['figure']} at {line['corner']}: {line['note']}", file=sys.stderr)
    print(f"{len(lines)} lines in {Path(table).name}, {len(failed)} failed, {time.monotonic() - started:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
