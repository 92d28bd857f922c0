#!/usr/bin/env python3
# ==============================================================================
# stage_gain.py : available and unilateral gain of one stage
# ==============================================================================

import argparse
import os
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT    = Path(__file__).resolve().parents[1]
DECK    = ROOT / "design" / "stage_gain.sp"
TABLE   = ROOT / "doc" / "stage_gain.csv"
RUN_DIR = ROOT / "build" / "stage_gain"
COMMAND = "python3 design/stage_gain.py"

FREQUENCIES = np.array([130e9, 140e9, 150e9])
BIAS_NAMES  = ("ic2", "vbc2")
SP_NAMES    = ("s_1_1", "s_1_1", "s_2_1", "s_2_1", "s_1_2", "s_1_2", "s_2_2", "s_2_2")


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

class Condition(NamedTuple):
    name: str
    mos:  str
    res:  str
    cap:  str
    hbt:  str
    vdd:  float
    temp: float


CONDITIONS = (
    Condition("tt",               "mos_tt", "res_typ", "cap_typ", "hbt_typ", 1.20,  27),
    Condition("slow_cold",        "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 1.08, -20),
    Condition("hbt_wcs_hot_low",  "mos_tt", "res_typ", "cap_typ", "hbt_wcs", 1.08,  85),
    Condition("hbt_wcs_hot_high", "mos_tt", "res_typ", "cap_typ", "hbt_wcs", 1.32,  85),
)


# ------------------------------------------------------------------------------
# Gains
# ------------------------------------------------------------------------------
# S arrays are indexed [..., output, input], so s[..., 1, 0] is S21.

def _terms(s):
    s = np.asarray(s, dtype=complex)
    return s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]


def _determinant(s):
    s11, s12, s21, s22 = _terms(s)
    return s11 * s22 - s12 * s21


def stability_factor(s):
    s11, s12, s21, s22 = _terms(s)
    delta = _determinant(s)
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - abs(s11)**2 - abs(s22)**2 + abs(delta)**2) / (2 * abs(s12 * s21))


def max_gain(s):
    """Return MAG where the two-port is unconditionally stable, else MSG.

    The second result names which of the two each gain is.
    """
    s11, s12, s21, s22 = _terms(s)
    delta  = _determinant(s)
    k      = stability_factor(s)
    b1     = 1 + abs(s11)**2 - abs(s22)**2 - abs(delta)**2
    stable = (k > 1) & (b1 > 0)

    # MAG is |S21/S12| (K - sqrt(K^2 - 1)), rewritten with m = K |S12| so that
    # it stays finite for a unilateral two-port.
    with np.errstate(divide="ignore", invalid="ignore"):
        m   = (1 - abs(s11)**2 - abs(s22)**2 + abs(delta)**2) / (2 * abs(s21))
        mag = abs(s21) / (m + np.sqrt(np.maximum(m**2 - abs(s12)**2, 0)))
        msg = abs(s21) / abs(s12)

    return np.where(stable, mag, msg), np.where(stable, "MAG", "MSG")


def unilateral_gain(s):
    """Mason's U, zero for a lossy reciprocal two-port and NaN for a lossless one."""
    s11, s12, s21, s22 = _terms(s)
    delta = _determinant(s)
    denominator = (1 - abs(s11)**2 - abs(s22)**2 + abs(delta)**2
                   - 2 * (s21 * np.conj(s12)).real)
    with np.errstate(divide="ignore", invalid="ignore"):
        return abs(s21 - s12)**2 / denominator


def db(power_ratio):
    with np.errstate(divide="ignore", invalid="ignore"):
        return 10 * np.log10(power_ratio)


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale column and the columns of names, which must follow the
    scale in the header in exactly that order.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from None

    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SimulationError(f"{path}: empty")
    header, rows = lines[0], lines[1:]
    if tuple(header[1:]) != tuple(names):
        raise SimulationError(f"{path}: header {' '.join(header)} does not end in {' '.join(names)}")
    if not rows:
        raise SimulationError(f"{path}: no data")

    values = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise SimulationError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number") from None
    values = np.array(values)
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path}: value is not finite")

    return values[:, 0], values[:, 1:]


def read_bias(path):
    _, values = read_wrdata(path, BIAS_NAMES)
    if len(values) != 1:
        raise SimulationError(f"{path}: {len(values)} operating points, expected 1")
    ic2, vbc2 = values[0]
    return ic2, vbc2


def read_sparameters(path):
    frequency, values = read_wrdata(path, SP_NAMES)
    if frequency.shape != FREQUENCIES.shape or not np.allclose(frequency, FREQUENCIES, rtol=1e-6, atol=0):
        raise SimulationError(f"{path}: frequencies {frequency} are not {FREQUENCIES}")

    pairs = values[:, 0::2] + 1j * values[:, 1::2]
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = pairs[:, 0]
    s[:, 1, 0] = pairs[:, 1]
    s[:, 0, 1] = pairs[:, 2]
    s[:, 1, 1] = pairs[:, 3]
    return s


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def write_run(condition, folder, pdk_root):
    ngspice_dir = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    osdi = sorted((ngspice_dir / "osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError(f"no OSDI models in {ngspice_dir / 'osdi'}")

    models = ngspice_dir / "models"
    sections = (("cornerMOSlv.lib", condition.mos),
                ("cornerRES.lib",   condition.res),
                ("cornerCAP.lib",   condition.cap),
                ("cornerHBT.lib",   condition.hbt))

    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    deck = [f"* stage_gain : {condition.name}"]
    deck += [f".lib {models / library} {section}" for library, section in sections]
    deck += [f".temp {condition.temp}",
             f".param vdd = {condition.vdd}",
             f".include {DECK}",
             ".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")


def simulate(condition, folder, pdk_root, ngspice="ngspice"):
    """Run the deck at one condition and return (ic2, vbc2) and S."""
    folder = Path(folder)
    write_run(condition, folder, pdk_root)

    # Remove the outputs of an earlier run, which would otherwise be read back
    # as this run's if ngspice stopped before writing its own.
    for name in ("op.dat", "sp.dat"):
        (folder / name).unlink(missing_ok=True)

    log = folder / "run.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as stream:
            result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=stream,
                                    stderr=subprocess.STDOUT)
    except OSError as error:
        raise SimulationError(f"{condition.name}: cannot run {ngspice}: {error.strerror}") from None
    if result.returncode != 0:
        raise SimulationError(f"{condition.name}: ngspice exited with {result.returncode}, see {log}")

    # ngspice -b exits 0 after many deck errors, so its log is checked too.
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if line.lstrip().lower().startswith("error")]
    if errors:
        raise SimulationError(f"{condition.name}: {errors[0].strip()}, see {log}")

    return read_bias(folder / "op.dat"), read_sparameters(folder / "sp.dat")


class Row(NamedTuple):
    condition: Condition
    frequency: float
    ic2:       float
    vbc2:      float
    k:         float
    kind:      str
    gain_db:   float
    u_db:      float


def characterise(conditions, run_dir, pdk_root, ngspice="ngspice"):
    rows = []
    for condition in conditions:
        (ic2, vbc2), s = simulate(condition, Path(run_dir) / condition.name, pdk_root, ngspice)
        k          = stability_factor(s)
        gain, kind = max_gain(s)
        u          = unilateral_gain(s)
        for index, frequency in enumerate(FREQUENCIES):
            row = Row(condition, frequency, ic2, vbc2, k[index], str(kind[index]),
                      db(gain[index]), db(u[index]))
            figures = (row.ic2, row.vbc2, row.k, row.gain_db, row.u_db)
            if not np.all(np.isfinite(figures)):
                raise SimulationError(f"{condition.name} at {frequency / 1e9:g} GHz: "
                                      f"value is not finite {figures}")
            rows.append(row)
    return rows


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

HEADER = "condition,mos,res,cap,hbt,vdd_v,temp_c,freq_ghz,ic2_ma,vbc2_v,k,gain_kind,gain_db,u_db"


def write_table(rows, path):
    lines = [f"# Generated from the schematic by {COMMAND}, do not edit", HEADER]
    for row in rows:
        c = row.condition
        lines.append(f"{c.name},{c.mos},{c.res},{c.cap},{c.hbt},{c.vdd:.2f},{c.temp:g},"
                     f"{row.frequency / 1e9:.0f},{row.ic2 * 1e3:.4f},{row.vbc2:.4f},"
                     f"{row.k:.4f},{row.kind},{row.gain_db:.3f},{row.u_db:.3f}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def format_table(rows):
    title = (f"{'condition':<18} {'vdd/V':>5} {'T/C':>4} {'f/GHz':>5} {'Ic2/mA':>6} "
             f"{'Vbc2/V':>7} {'K':>6} {'gain/dB':>11} {'U/dB':>6}")
    lines = [title, "-" * len(title)]
    for row in rows:
        c = row.condition
        lines.append(f"{c.name:<18} {c.vdd:>5.2f} {c.temp:>4g} {row.frequency / 1e9:>5.0f} "
                     f"{row.ic2 * 1e3:>6.3f} {row.vbc2:>7.3f} {row.k:>6.3f} "
                     f"{row.kind:>4} {row.gain_db:>6.2f} {row.u_db:>6.2f}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Available and unilateral gain of lna_core stage 2 at each condition.")
    parser.add_argument("--run-dir", type=Path, default=RUN_DIR, help="ngspice run folder")
    parser.add_argument("--table",   type=Path, default=TABLE,   help="CSV to write")
    parser.add_argument("--ngspice", default="ngspice",          help="ngspice executable")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("stage_gain: PDK_ROOT is not set", file=sys.stderr)
        return 1

    try:
        rows = characterise(CONDITIONS, args.run_dir, pdk_root, args.ngspice)
    except SimulationError as error:
        print(f"stage_gain: {error}", file=sys.stderr)
        return 1

    write_table(rows, args.table)
    print(format_table(rows))
    print(f"\nwritten {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
