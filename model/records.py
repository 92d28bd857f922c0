#!/usr/bin/env python3
# ==============================================================================
# records.py : compression and duty-cycle records from the model
# ==============================================================================

import argparse
import csv
import json
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import fit    # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = "signoff/lna.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
RUNS    = ROOT / "build" / "records"
TABLES  = ROOT / "doc" / "records"

F_CENTRE    = 140e9

# Cycles that each compression deck runs before its read. The model has no
# bias network, so its record needs none of the transistors' settling
# (record_compression.sp).
SETTLE_CYCLES = {
    "record_compression":            50,
    "record_transistor_compression": bench.SETTLE_CYCLES,
}

# Duty cycle: en high 100 ns of every 1 us, from 100 ns
PERIODS     = 100
PERIOD      = 1e-6
RISE        = 100e-9
HIGH        = 100e-9
SETTLE      = 50e-9
LEVEL_DBM   = -40.0

COMMANDS = {
    "compression": "make compression (model/records.py compression)",
    "duty-cycle":  "make duty-cycle (model/records.py duty-cycle)",
}
SOURCE = "model fitted at the corner to transistor runs on the extracted core"


class RecordError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Fit at a corner
# ------------------------------------------------------------------------------

def fitted(record, corner):
    """Runs the model bench at a corner and returns its folder, which holds
    the fitted card, the compiled model, the header and the cells."""
    out = RUNS / record / "fit" / corner
    shutil.rmtree(out, ignore_errors=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{corner}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0", "-j", "1",
                               "--out", str(out)],
                              cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if not re.search(rf"(?m)^model {corner}: .*s21_error_db=", text):
        raise RecordError(f"the model bench gave no figures at {corner} (see {log})")

    # signoff sim exits 1 for a missed row as for a failed run, and either
    # leaves a model that does not stand for the transistors
    if done.returncode != 0:
        raise RecordError(f"the model bench missed or failed at {corner} (see {log})")
    folder = out / "spec" / "model" / corner
    for name in ("model.spice", "lna.osdi", "transistors.json", "header.spice", "cells.spice"):
        if not (folder / name).exists():
            raise RecordError(f"{folder / name} is missing")
    return folder


def record_folder(name, corner, source):
    folder = RUNS / name / "run" / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    bench.prepare(folder, source / "header.spice", source / "cells.spice",
                  {name: source / name for name in ("model.spice", "lna.osdi")})
    return folder


def run(folder, deck, source):
    """One deck with the start-up file that signoff wrote for the fit."""
    bench.run_deck(folder, deck, spice_init=source.parents[2] / "spice")


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def sweep(folder, prefix):
    """Available source power and output power in dBm of every level file."""
    files = sorted(folder.glob(f"{prefix}_*.txt"), key=lambda path: int(path.stem.rsplit("_", 1)[1]))
    if len(files) < 4:
        raise RecordError(f"{folder}: {len(files)} levels of {prefix}")
    points = []
    for path in files:
        source, output = bench.read_record(path, SETTLE_CYCLES[prefix])
        points.append((10*math.log10(source**2/(8*fit.Z_SOURCE)/1e-3), 10*math.log10(output**2/(2*fit.R_LOAD)/1e-3)))
    return np.array(points)


def one_db_point(points):
    """Input and output 1 dB compression points, interpolated where the gain
    first falls 1 dB under that of the lowest level."""
    p_in, p_out = points[:, 0], points[:, 1]
    gain = p_out - p_in
    drop = gain[0] - gain
    beyond = np.nonzero(drop >= 1)[0]
    if beyond.size == 0:
        raise RecordError(f"the gain falls only {drop.max():.2f} dB up to {p_in[-1]:.1f} dBm")
    k = beyond[0]

    # The drop grows about in proportion to the input power, so the reading
    # between two levels is taken on power in watts, not in dBm.
    low, high = 10**(p_in[k - 1]/10), 10**(p_in[k]/10)
    share = (1 - drop[k - 1])/(drop[k] - drop[k - 1])
    p_in_1db = 10*math.log10(low + share*(high - low))
    return gain[0], p_in_1db, p_in_1db + gain[0] - 1


def compression(corner):
    source = fitted("compression", corner)
    folder = record_folder("compression", corner, source)
    rows, levels = [], []

    run(folder, "record_compression", source)
    points = sweep(folder, "record_compression")
    rows.append(("model", *one_db_point(points)))
    levels += [("model", *point) for point in points]

    if corner == "tt":
        run(folder, "record_transistor_compression", source)
        points = sweep(folder, "record_transistor_compression")
        rows.append(("transistors", *one_db_point(points)))
        levels += [("transistors", *point) for point in points]
    return rows, levels


# ------------------------------------------------------------------------------
# Duty cycle
# ------------------------------------------------------------------------------

def windows(time, value, starts, length):
    """Mean rate of change of an integral over each window."""
    rates = []
    for start in starts:
        first = int(np.argmin(abs(time - start)))
        last = int(np.argmin(abs(time - (start + length))))
        if abs(time[first] - start) > 1e-12 or abs(time[last] - start - length) > 1e-12:
            raise RecordError(f"the record has no sample at {start:.3e} s or {start + length:.3e} s")
        rates.append((value[last] - value[first])/(time[last] - time[first]))
    return np.array(rates)


def duty_cycle(corner, periods):
    source = fitted("duty_cycle", corner)
    folder = record_folder("duty_cycle", corner, source)

    transistors = json.loads((source / "transistors.json").read_text())
    reference_r = (transistors["vdd_v"] - transistors["iref_v"])/(transistors["reference_ma"]*1e-3)
    level = 2*math.sqrt(2*fit.Z_SOURCE*1e-3*10**(LEVEL_DBM/10))
    (folder / "record.spice").write_text(
        f".param reference_r = {reference_r:.6g}\n.param level = {level:.6g}\n.param periods = {periods}\n")

    run(folder, "record_duty_cycle", source)
    table = fit.read_table(folder / "record_duty_cycle.txt", 6)
    time, supply, energy = table[:, 0], -table[:, 1], table[:, 3]
    charge = np.concatenate([[0], np.cumsum(0.5*(supply[1:] + supply[:-1])*np.diff(time))])

    # Whole periods from the first rising edge, and the settled part of each
    # enabled and disabled window
    starts = RISE + PERIOD*np.arange(periods)
    total = windows(time, charge, [RISE], periods*PERIOD)[0]
    power = windows(time, energy, [RISE], periods*PERIOD)[0]
    on = windows(time, energy, starts + SETTLE, HIGH - SETTLE)
    off = windows(time, energy, starts + HIGH + SETTLE, PERIOD - HIGH - SETTLE)
    supply_off = windows(time, charge, starts + HIGH + SETTLE, PERIOD - HIGH - SETTLE)

    # What the model's own S21 at 140 GHz gives for the enabled output
    freq, _, s21, _ = fit.read_sparameters(source / "model_sp.txt")
    expected = LEVEL_DBM + float(20*np.log10(abs(bench.at_frequency(freq, s21, F_CENTRE))))

    def dbm(watts):
        return 10*math.log10(watts/1e-3) if watts > 0 else -math.inf

    return [{
        "supply_mean_ma":       1e3*total,
        "supply_off_ma":        1e3*float(np.mean(supply_off)),
        "output_mean_dbm":      dbm(power),
        "output_on_dbm":        dbm(float(np.mean(on))),
        "output_off_dbm":       dbm(float(np.mean(off))),
        "output_ac_dbm":        expected,
        "periods":              periods,
        "source_dbm":           LEVEL_DBM,
    }]


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def write_table(path, record, header, rows):
    TABLES.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# Generated by {COMMANDS[record]}; {SOURCE}.\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def number(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def main():
    parser = argparse.ArgumentParser(description="records from the model")
    parser.add_argument("record", choices=sorted(COMMANDS))
    parser.add_argument("--periods", type=int, default=PERIODS, help="duty-cycle periods of 1 us")
    arguments = parser.parse_args()
    record = arguments.record
    if record == "compression":
        job = compression
    else:
        def job(corner):
            return duty_cycle(corner, arguments.periods)

    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        futures = {corner: pool.submit(job, corner) for corner in CORNERS}
    results, failed = {}, {}
    for corner, future in futures.items():
        try:
            results[corner] = future.result()
        except (RecordError, bench.BenchError, fit.FitError) as error:
            failed[corner] = f"failed: {error}"

    if record == "compression":
        summary, levels = [], []
        for corner in CORNERS:
            if corner in failed:
                summary.append([corner, "", "", "", "", failed[corner]])
                continue
            rows, points = results[corner]
            summary += [[corner, kind, *map(number, map(float, values)), "measured"] for kind, *values in rows]
            levels += [[corner, kind, *(f"{float(value):.3f}" for value in values)] for kind, *values in points]
        write_table(TABLES / "compression.csv", record,
                    ["corner", "source", "gain_db", "input_p1db_dbm", "output_p1db_dbm", "status"], summary)
        write_table(TABLES / "compression_levels.csv", record,
                    ["corner", "source", "source_dbm", "output_dbm"], levels)
    else:
        names = ["supply_mean_ma", "supply_off_ma", "output_mean_dbm", "output_on_dbm", "output_off_dbm",
                 "output_ac_dbm", "periods", "source_dbm"]
        rows = []
        for corner in CORNERS:
            if corner in failed:
                rows.append([corner, *[""]*len(names), failed[corner]])
            else:
                rows.append([corner, *(number(results[corner][0][name]) for name in names), "measured"])
        write_table(TABLES / "duty_cycle.csv", record, ["corner", *names, "status"], rows)

    for corner, status in failed.items():
        print(f"{corner}: {status}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
