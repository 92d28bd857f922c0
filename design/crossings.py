#!/usr/bin/env python3
# ==============================================================================
# crossings.py : whole-amplifier figures at the corner crossings
# ==============================================================================

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path
from typing import NamedTuple

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = "design/crossings.toml"
PIXEL   = "design/crossings_pixel.toml"
TABLE   = ROOT / "doc" / "crossings.csv"
RUN_DIR = ROOT / "build" / "crossings"
COMMAND = "make crossings (design/crossings.py)"
SIGNOFF = ("signoff",)
CORES   = 3

# One sim call holds one bench at one corner. signoff bounds each ngspice run
# itself, so this only catches a hung signoff.
TIMEOUT_S     = 3600
INCLUDE_DEPTH = 8

BENCHES = {
    "bias":  ("vbc1_v", "vbc2_v", "vbc3_v", "iref_headroom_v", "iref_ua", "iref_error_pct"),
    "kick":  ("kick_decay",),
    "sp_on": ("s21_140_db", "s21_min_db", "s11_max_db", "mu_min"),
    "noise": ("nf_140_db",),
    "wake":  ("settle_error_pct", "pdc_mw"),
    "off":   ("idd_off_ua",),
    "feed_loop": ("phase_margin_deg",),
}

# The pixel's benches run on signoff/pixel.toml, so they take a configuration
# of their own with the same crossings.
PIXEL_BENCHES = {
    "detect": ("resp_kv_w", "nep_1m_pw", "nep_1k_pw"),
}
FIGURES = BENCHES | PIXEL_BENCHES

CELL_LABELS = {"lna_core": "core", "lna_switch": "switch", "lna_feed": "regulator", "lna_det": "detector"}
DRAWN = ("lna_core", "lna_switch", "lna_feed")

# The off bench runs at 85 C only, where the disabled-current row is set.
# At -20 C it prints under 1 nA (0.86 nA at passives_fast), which signoff
# takes for a missing unit prefix and leaves out of values.csv.
OFF_TEMP_C = 85

# signoff's kind models calls a bench "configured" once every cell in it is
# simulated from its layout key.
NETLISTS = {"schematic": "schematic", "layout": "extracted", "configured": "extracted"}


class RunError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------

class Bound(NamedTuple):
    low:      float | None = None
    high:     float | None = None
    above:    bool = False

    def text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"{'above' if self.above else 'at least'} {self.low:g}"
        return f"at most {self.high:g}"

    def holds(self, value):
        if not math.isfinite(value):
            raise RunError(f"value {value} is not finite")
        if self.low is not None and (value <= self.low if self.above else value < self.low):
            return False
        return self.high is None or value <= self.high


BOUNDS = {
    "vbc1_v":           Bound(low=-0.15, high=0.3),
    "vbc2_v":           Bound(low=-0.15, high=0.3),
    "vbc3_v":           Bound(low=-0.15, high=0.3),
    "iref_headroom_v":  Bound(low=0.15),
    "iref_error_pct":   Bound(low=-1, high=1),
    "phase_margin_deg": Bound(low=45),
    "kick_decay":       Bound(high=0.25),
    "mu_min":           Bound(low=1, above=True),
    "settle_error_pct": Bound(high=2),
    "idd_off_ua":       Bound(high=2),
}


def verdict_bound(figure):
    return BOUNDS[figure].text() if figure in BOUNDS else ""


def verdict(figure, value):
    bound = BOUNDS.get(figure)
    if bound is None:
        if not math.isfinite(value):
            raise RunError(f"value {value} is not finite")
        return "", "measured"
    return bound.text(), "met" if bound.holds(value) else "missed"


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(ROOT / path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None


def load_config(path, depth=0):
    """Corners and rows of a configuration and of every file it includes."""
    if depth > INCLUDE_DEPTH:
        raise RunError(f"{path}: includes nest deeper than {INCLUDE_DEPTH}")
    data = read_toml(path)
    included = data.get("include", [])
    merged = {"corner": [], "spec": []}
    for name in [included] if isinstance(included, str) else included:
        inner = load_config(name, depth + 1)
        merged["corner"] += inner["corner"]
        merged["spec"] += inner["spec"]
    merged["corner"] += data.get("corner", [])
    merged["spec"] += data.get("spec", [])
    return merged


def rows_by_figure(spec):
    rows = {}
    for row in spec:
        if "figure" in row:
            rows.setdefault(row["figure"], []).append(row["name"])
    return rows


# ------------------------------------------------------------------------------
# signoff output
# ------------------------------------------------------------------------------

class Value(NamedTuple):
    row:     str
    where:   str
    value:   float
    unit:    str
    netlist: str


VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise RunError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise RunError(f"{path}:{number}: {len(line)} fields, expected {len(VALUES_HEADER)}")
        row, where, text_value, unit, netlist = line
        try:
            value = float(text_value)
        except ValueError:
            raise RunError(f"{path}:{number}: value {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: value {text_value} is not finite")
        if netlist not in NETLISTS:
            raise RunError(f"{path}:{number}: unknown netlist {netlist!r}")
        values.append(Value(row, where, value, unit, NETLISTS[netlist]))
    return values


def parse_where(where):
    """Corner name and the --at settings of a values.csv "where" field."""
    corner, *settings = where.split()
    at = {}
    for setting in settings:
        name, _, text = setting.partition("=")
        try:
            at[name] = float(text)
        except ValueError:
            raise RunError(f"where {where!r}: setting {setting!r} is not NAME=NUMBER") from None
    return corner, at


def pick(values, rows, where):
    """The one value that the rows give at a place, and its unit and netlist.

    Rows that share a figure come from the same run and must agree.
    """
    if not rows:
        raise RunError("no row of the configuration names this figure")
    corner, at = parse_where(where)
    found = [value for value in values if value.row in rows and parse_where(value.where) == (corner, at)]
    if not found:
        raise RunError(f"no value of row {' or '.join(rows)} at {where} in values.csv")
    first = found[0]
    for other in found[1:]:
        if not math.isclose(other.value, first.value, rel_tol=1e-9) or other.netlist != first.netlist:
            raise RunError(f"rows {first.row} and {other.row} disagree at {where}")
    return first


# ------------------------------------------------------------------------------
# Drawn cells' netlists
# ------------------------------------------------------------------------------
# values.csv calls a run "schematic" while any cell of the bench is, so each
# drawn cell's own netlist is read from the cells that the run simulated.

def cell_netlist(out, cell):
    """extracted or schematic: how a cell was simulated in every run under out."""
    kinds = set()
    for path in sorted(Path(out).glob("spec/*/*/cells.spice")):
        text = path.read_text()
        if not re.search(rf"(?m)^\.subckt {cell}\b", text):
            raise RunError(f"{path}: no {cell} in the simulated cells")
        kinds.add("extracted" if re.search(rf"(?m)^\* {cell}, extracted by Magic$", text) else "schematic")
    if len(kinds) != 1:
        raise RunError(f"{out}: the runs disagree on the {CELL_LABELS.get(cell, cell)} netlist or have none"
                       if kinds else f"{out}: no cells.spice of any run")
    return kinds.pop()


def core_netlist(out):
    return cell_netlist(out, "lna_core")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def sim(arguments, out, signoff=SIGNOFF, timeout=TIMEOUT_S):
    """One signoff sim into a fresh folder out, its output kept in sim.log.

    Exit status 1 also stands for a missed row, so a run counts as failed
    only by its status above 1.
    """
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    command = [*signoff, "sim", *arguments, "--out", str(out)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise RunError(f"{signoff[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"timed out after {timeout} s") from None

    out.mkdir(parents=True, exist_ok=True)
    output = done.stdout + done.stderr
    (out / "sim.log").write_text(" ".join(command) + "\n" + output)
    if done.returncode not in (0, 1):
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise RunError(f"signoff exited with {done.returncode}: {last[0]}")
    return output


def run_signoff(arguments, out, signoff=SIGNOFF, timeout=TIMEOUT_S, cells=DRAWN):
    """Run one signoff sim into out and return its values.csv, where a figure
    missing from values.csv fails the run."""
    out = Path(out)
    sim([*arguments, "-j", str(CORES)], out, signoff, timeout)
    values = read_values(out / "spec" / "values.csv")
    drawn = ", ".join(f"{CELL_LABELS.get(cell, cell)} {cell_netlist(out, cell)}" for cell in cells)
    return [value._replace(netlist=f"{value.netlist}, {drawn}") for value in values]


# ------------------------------------------------------------------------------
# Lines of the table
# ------------------------------------------------------------------------------

COLUMNS = ["crossing", "process", "res", "cap", "hbt", "vdd_v", "temp_c", "bench", "at", "figure",
           "value", "unit", "netlist", "bound", "verdict", "note"]


def crossing_fields(corner):
    fields = {"crossing": corner.get("name", ""), "vdd_v": corner.get("vdd", ""), "temp_c": corner.get("temp", "")}
    fields |= {key: corner.get(key, "") for key in ("process", "res", "cap", "hbt")}
    return fields


def at_text(at):
    return " ".join(f"{name}={value:g}" for name, value in at.items())


def bench_lines(corner, bench, at, values, rows):
    """One line for each figure of a bench that ran, a failure where one is missing."""
    where = f"{corner['name']} {at_text(at)}"
    lines = []
    for figure in FIGURES[bench]:
        line = {**crossing_fields(corner), "bench": bench, "at": at_text(at), "figure": figure,
                "bound": verdict_bound(figure)}
        try:
            chosen = pick(values, rows.get(f"{bench}.{figure}", []), where)
            bound, word = verdict(figure, chosen.value)
            line.update(value=f"{chosen.value:.7g}", unit=chosen.unit, netlist=chosen.netlist, bound=bound,
                        verdict=word)
        except RunError as error:
            line.update(verdict="failed", note=str(error))
        lines.append(line)
    return lines


def failed_lines(corner, bench, at, reason):
    return [{**crossing_fields(corner), "bench": bench, "at": at_text(at), "figure": figure,
             "bound": verdict_bound(figure), "verdict": "failed", "note": reason}
            for figure in FIGURES[bench]]


def write_table(path, lines, header, columns=COLUMNS):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write("".join(f"# {line}\n" for line in header))
        table = csv.DictWriter(stream, fieldnames=columns, restval="")
        table.writeheader()
        table.writerows(lines)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(config=CONFIG, table=TABLE, run_dir=RUN_DIR, signoff=SIGNOFF, pixel=PIXEL, only=None, benches=None,
         schematic=False):
    started = time.monotonic()
    try:
        crossings = read_toml(config).get("corner", [])
        pixel_crossings = read_toml(pixel).get("corner", [])
        jobs = {bench: (config, DRAWN) for bench in BENCHES}
        jobs |= {bench: (pixel, DRAWN + ("lna_det",)) for bench in PIXEL_BENCHES}
        rows = {name: rows_by_figure(load_config(name)["spec"]) for name in (config, pixel)}
    except RunError as error:
        raise SystemExit(str(error)) from None
    if not crossings:
        raise SystemExit(f"{config} has no [[corner]] entries")
    if pixel_crossings != crossings:
        raise SystemExit(f"{pixel} and {config} name different crossings")

    unknown = sorted(set(only or []) - {corner["name"] for corner in crossings})
    unknown += sorted(set(benches or []) - set(jobs))
    if unknown:
        raise SystemExit(f"no crossing or bench {', '.join(unknown)}")
    crossings = [corner for corner in crossings if not only or corner["name"] in only]
    jobs = {bench: job for bench, job in jobs.items() if not benches or bench in benches}

    lines = []
    for corner in crossings:
        for bench, (bench_config, cells) in jobs.items():
            at = {"temp": float(OFF_TEMP_C)} if bench == "off" else {}
            arguments = [bench_config, bench, "--corner", corner["name"], "--samples", "0"]
            arguments += ["--at", at_text(at)] if at else []
            arguments += ["--schematic"] if schematic else []
            try:
                values = run_signoff(arguments, Path(run_dir) / corner["name"] / bench, signoff, cells=cells)
                found = bench_lines(corner, bench, at, values, rows[bench_config])
            except RunError as error:
                found = failed_lines(corner, bench, at, str(error))
            lines += found
            words = {word: sum(line["verdict"] == word for line in found)
                     for word in ("met", "missed", "measured", "failed")}
            print(f"{corner['name']} {bench}: " + ", ".join(f"{count} {word}" for word, count in words.items()),
                  flush=True)

    options = " --schematic" if schematic else ""
    runs = Path(run_dir).relative_to(ROOT) if Path(run_dir).is_relative_to(ROOT) else Path(run_dir)
    header = [f"generated by {COMMAND} from {config} and {pixel}",
              f"each run is signoff sim CONFIG BENCH --corner CROSSING --samples 0 -j {CORES}{options}"
              f" --out {runs}/CROSSING/BENCH (off with --at temp={OFF_TEMP_C})",
              f"CONFIG is {pixel} for {', '.join(PIXEL_BENCHES)} and {config} for the others"]
    write_table(Path(table), lines, header)

    failed = [line for line in lines if line["verdict"] == "failed"]
    missed = [line for line in lines if line["verdict"] == "missed"]
    for line in missed:
        print(f"missed: {line['crossing']} {line['figure']} = {line['value']} {line['unit']} ({line['bound']})")
    for line in failed:
        print(f"failed: {line['crossing']} {line['bench']} {line['figure']}: {line['note']}", file=sys.stderr)
    print(f"{len(lines)} lines in {Path(table).name}, {len(missed)} missed, {len(failed)} failed, "
          f"{time.monotonic() - started:.0f} s")
    return 1 if failed else 0


def arguments_main(arguments=None):
    parser = argparse.ArgumentParser(description="Macro and pixel figures at the corner crossings")
    parser.add_argument("--crossing", action="append", help="run this crossing only (repeatable)")
    parser.add_argument("--bench", action="append", help="run this bench only (repeatable)")
    parser.add_argument("--schematic", action="store_true", help="simulate every cell from its schematic")
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--run-dir", type=Path, default=RUN_DIR)
    options = parser.parse_args(arguments)
    return main(table=options.table, run_dir=options.run_dir, only=options.crossing, benches=options.bench,
                schematic=options.schematic)


if __name__ == "__main__":
    sys.exit(arguments_main())
