#!/usr/bin/env python3
# ==============================================================================
# feedback.py : reactive feedback around stage 2, against the gain row
# ==============================================================================

import argparse
import itertools
import re
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stage_gain  # noqa: E402
import tune_match  # noqa: E402

ROOT    = tune_match.ROOT
DECK    = ROOT / "design/stage_ports.sp"
TABLE   = ROOT / "doc/feedback.csv"
RUN_DIR = ROOT / "build/feedback"
COMMAND = "make feedback (python3 design/feedback.py, extracted core)"
CORNERS = ("tt", "slow_cold", "fast_hot")

# ------------------------------------------------------------------------------
# Sweep, elements and rules
# ------------------------------------------------------------------------------
SWEEP     = ("sp lin 41 100e9 200e9", "sp lin 300 1e9 300e9")
QUAL, FQ  = 15.0, 140e9
BLOCK     = 1e-12       # DC block in series with a base-collector inductor, 1.1 ohm at 140 GHz
K_LEAST   = 1.05
BAND      = (125e9, 155e9)
POINTS    = (130e9, 140e9, 150e9)
LINE_Z0   = 60.0        # the match cells' line, for the self-resonance estimate
RULES     = ("band", "never_below_bare")

GRIDS = {
    "l_bc": np.geomspace(50e-12, 5e-9, 41),
    "c_bc": np.geomspace(0.1e-15, 20e-15, 24),
    "c_e":  np.geomspace(2e-15, 2e-12, 31),
    "l_e":  np.geomspace(1e-12, 100e-12, 21),
}
UNITS = {"l_bc": ("ph", 1e-12), "c_bc": ("ff", 1e-15), "c_e": ("ff", 1e-15), "l_e": ("ph", 1e-12)}
TOPOLOGIES = [(name,) for name in GRIDS] + list(itertools.combinations(GRIDS, 2))

# Stage 2's emitter gets a port at the end of its drawn path, as stage 1 has,
# so that an emitter element can be put in series there.  The DC choke keeps
# the path's loss resistance, because 0.27 ohm less moves the stage current
# and the gain by about 0.1%.
EMITTER_PATH = ("le2    e2     ne2   {lepath}\n"
                "re2    ne2    0     {2*3.14159265*140e9*lepath/15}\n")
EMITTER_PORT = ("le2    e2     nd2   1u\n"
                "rd2    nd2    0     {2*3.14159265*140e9*lepath/15}\n"
                "lse2   e2     ne2   {lepath}\n"
                "rse2   ne2    pe2   {2*3.14159265*140e9*lepath/15}\n"
                "vp6    p6     0     dc 0 ac 0 portnum 6 z0 50\n"
                "cp6    p6     pe2   1\n")
STAGE2_PORTS = "s_4_4 s_4_5 s_4_6 s_5_4 s_5_5 s_5_6 s_6_4 s_6_5 s_6_6"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def replace_once(text, old, new, what):
    if text.count(old) != 1:
        raise SystemExit(f"{DECK.name}: {what} not found exactly once")
    return text.replace(old, new)


def strap_params():
    text = (ROOT / "cells/lna_top.spice").read_text()
    found = dict(re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)", text))
    names = ("lbstrap", "lcstrap", "rbstrap", "rcstrap", "lepath")
    if any(name not in found for name in names):
        raise SystemExit("cells/lna_top.spice: a strap .param is missing")
    return "\n".join(f".param {name} = {found[name]}" for name in names)


def ports_deck(text, corner, core, emitter_port):
    """The project's stage deck at one corner, swept 1 to 300 GHz."""
    body = text.split("\n", 1)[1]
    body = replace_once(body, "../cells/lna_core.spice", str(Path(core).resolve()), "the core's include")
    body = replace_once(body, SWEEP[0], SWEEP[1], "the sweep line")
    if emitter_port:
        body = replace_once(body, EMITTER_PATH, EMITTER_PORT, "stage 2's emitter path")
        body = replace_once(body, re.search(r"(?m)^wrdata .*$", body)[0],
                            f"wrdata stage2_ports.txt {STAGE2_PORTS}", "the wrdata line")
    return f"stage_ports {corner}\n{tune_match.header(corner)}\n{strap_params()}\n{body}"


def run_ports(corner, folder, core, emitter_port):
    folder.mkdir(parents=True, exist_ok=True)
    tune_match.spiceinit(folder)
    output = folder / ("stage2_ports.txt" if emitter_port else "stage_ports.txt")
    output.unlink(missing_ok=True)
    (folder / "ports.sp").write_text(ports_deck(DECK.read_text(), corner, core, emitter_port))
    done = subprocess.run(["ngspice", "-b", "ports.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "ports.log").write_text(log)
    if done.returncode or re.search(r"(?mi)^\s*error", log) or not output.exists():
        raise SystemExit(f"stage ports failed at {corner}, see {folder / 'ports.log'}")
    return output


def read_vectors(path, count):
    """Frequency and count complex vectors of a wrdata file (frequency, real, imaginary each)."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise SystemExit(f"{path}: {error}") from None
    if table.shape[1] != 3 * count or len(table) < 2:
        raise SystemExit(f"{path}: expected {count} complex vectors, found {table.shape[1]} columns")
    frequency = table[:, 0]
    if not np.all(np.isfinite(table)) or not np.allclose(table[:, 0::3], frequency[:, None], rtol=1e-9):
        raise SystemExit(f"{path}: columns disagree on frequency, or a value is not finite")
    return frequency, table[:, 1::3] + 1j * table[:, 2::3]


# ------------------------------------------------------------------------------
# Two-port algebra
# ------------------------------------------------------------------------------

def s_to_y(s, z0=50.0):
    eye = np.eye(s.shape[-1])
    return (eye - s) @ np.linalg.inv(eye + s) / z0


def y_to_s(y, z0=50.0):
    eye = np.eye(y.shape[-1])
    return (eye - z0 * y) @ np.linalg.inv(eye + z0 * y)


def impedance(name, value, omega, quality=QUAL):
    """A Q = 15 element at 140 GHz; an inductor across base and collector carries its DC block."""
    if name.startswith("l"):
        z = 1j * omega * value + 2 * np.pi * FQ * value / quality
    else:
        z = 1 / (1j * omega * value) + 1 / (2 * np.pi * FQ * value * quality)
    if name == "l_bc":
        z = z + impedance("c_bc", BLOCK, omega, quality)
    return z


def embed(y3, omega, elements, quality=QUAL):
    """Stage 2 as a two-port, its emitter port closed by the emitter elements in series (a short
    without them), the base-collector elements in parallel across base and collector."""
    if any(name.endswith("_e") for name in elements):
        z_e = sum(impedance(name, value, omega, quality) for name, value in elements.items() if name.endswith("_e"))
        y = y3[:, :2, :2] - y3[:, :2, 2:] @ y3[:, 2:, :2] / (y3[:, 2:, 2:] + 1 / z_e[:, None, None])
    else:
        y = y3[:, :2, :2]
    y_bc = sum(1 / impedance(name, value, omega, quality) for name, value in elements.items() if name.endswith("_bc"))
    return y + np.multiply.outer(y_bc * np.ones_like(omega), [[1, -1], [-1, 1]])


def gmax(u):
    """Gain of lossless reciprocal embedding, from Mason's U."""
    u = np.asarray(u, dtype=float)
    with np.errstate(invalid="ignore"):
        return np.where(u >= 1, 2 * u - 1 + 2 * np.sqrt(u * np.abs(u - 1)), np.nan)


def figures(s):
    k = stage_gain.stability_factor(s)
    gain, kind = stage_gain.max_gain(s)
    u = stage_gain.unilateral_gain(s)
    return k, gain, kind, u, gmax(u)


def stable_from(frequency, k, top=BAND[1]):
    """The frequency from which K stays at 1 or more up to top; NaN if K is under 1 at top."""
    under = np.flatnonzero((k < 1) & (frequency <= top))
    if not under.size:
        return frequency[0]
    following = under[-1] + 1
    return frequency[following] if following < len(frequency) and frequency[following] <= top else np.nan


def self_resonance(inductance):
    """Rough estimate only: the quarter-wave frequency of a 60 ohm line holding that inductance."""
    return LINE_Z0 / (4 * inductance)


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def evaluate(stages, elements):
    """Per corner: K, gain, gain kind, U and Gmax over the sweep of the embedded stage."""
    found = {}
    for corner, (frequency, y3) in stages.items():
        found[corner] = figures(y_to_s(embed(y3, 2 * np.pi * frequency, elements)))
    return found


def search(stages, bare):
    """The best embedding of each topology under each rule, as {(topology, rule): (MAG at 140 GHz at tt, elements)},
    and the elements of every kept embedding with more MAG than the bare stage.

    Rule band: K of 1.05 or more and |Delta| under 1 from 125 to 155 GHz at every corner.
    Rule never_below_bare: band, and K nowhere from 1 to 300 GHz below the bare stage's.
    """
    frequency = stages["tt"][0]
    band = (frequency >= BAND[0] - 1) & (frequency <= BAND[1] + 1)
    centre = np.argmin(np.abs(frequency - FQ))
    best, above_bare = {}, []
    for topology in TOPOLOGIES:
        for values in itertools.product(*(GRIDS[name] for name in topology)):
            elements = dict(zip(topology, values))
            result = evaluate(stages, elements)
            if not all(np.all(k[band] >= K_LEAST) and np.all(kind[band] == "MAG") for k, _, kind, _, _ in result.values()):
                continue
            mag = result["tt"][1][centre]
            if mag > bare["tt"][1][centre]:
                above_bare.append(elements)
            never_below = all(np.all(result[corner][0] >= bare[corner][0] - 1e-9) for corner in CORNERS)
            for rule in ["band"] + ["never_below_bare"] * never_below:
                if mag > best.get((topology, rule), (-np.inf,))[0]:
                    best[topology, rule] = (mag, elements)
    return best, above_bare


def chosen_for_cascade(best):
    """The best embedding under each rule, and the best single element under each rule."""
    chosen = []
    for rule in RULES:
        for single in (False, True):
            entries = [(mag, key) for key, (mag, _) in best.items() if key[1] == rule and (len(key[0]) == 1 or not single)]
            if entries and max(entries)[1] not in chosen:
                chosen.append(max(entries)[1])
    return chosen


# ------------------------------------------------------------------------------
# Cascade
# ------------------------------------------------------------------------------

def write_stage_file(path, frequency, stage1, stage2):
    """match_design.py's data format: stage 1's nine vectors, then S44 S45 S54 S55 of stage 2."""
    vectors = np.concatenate([stage1, stage2.reshape(len(frequency), 4)], axis=1)
    columns = [np.stack([frequency, vector.real, vector.imag], axis=1) for vector in vectors.T]
    np.savetxt(path, np.concatenate(columns, axis=1), fmt="%.10e")


def cascade(paths, folder):
    """S21 at 140 GHz at tt and the least from 130 to 150 GHz at slow_cold, from match_design.py."""
    command = [sys.executable, str(ROOT / "design/match_design.py"), *(str(Path(path).resolve()) for path in paths),
               "--seed", "1", "--generations", "200"]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    (folder / "cascade.log").write_text(done.stdout + done.stderr)
    lines = {line.split()[0]: line for line in done.stdout.splitlines() if line.split()[:1] and line.split()[0] in CORNERS}
    if done.returncode or set(lines) != set(CORNERS):
        raise SystemExit(f"match_design.py failed, see {folder / 'cascade.log'}")

    def gains(line):
        return {float(f): float(g) for f, g in re.findall(r"(\d+):(-?[\d.]+)/", line)}

    tt, cold = gains(lines["tt"]), gains(lines["slow_cold"])
    return tt[FQ / 1e9], min(g for f, g in cold.items() if 130 <= f <= 150)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

HEADER = ("case,rule,l_bc_ph,c_bc_ff,c_e_ff,l_e_ph,l_srf_ghz_estimate,corner,freq_ghz,k,gain_kind,gain_db,u_db,gmax_db,"
          "k_below_1_under_ghz,k_band_least,cascade_140_tt_db,cascade_band_slow_cold_db")


def table_rows(case, rule, elements, result, stages, cascade_figures, points=POINTS):
    values = [f"{elements[name] / UNITS[name][1]:.4g}" if name in elements else "" for name in GRIDS]
    inductors = [elements[name] for name in ("l_bc", "l_e") if name in elements]
    srf = f"{self_resonance(max(inductors)) / 1e9:.1f}" if inductors else ""
    rows = []
    for corner in CORNERS:
        frequency = stages[corner][0]
        k, gain, kind, u, gm = result[corner]
        under = stable_from(frequency, k)
        least = k[(frequency >= BAND[0] - 1) & (frequency <= BAND[1] + 1)].min()
        for point in points:
            index = int(np.argmin(np.abs(frequency - point)))
            extra = ["", ""]
            if corner == "tt" and point == FQ and cascade_figures:
                extra = [f"{figure:.1f}" for figure in cascade_figures]
            rows.append(",".join([case, rule, *values, srf, corner, f"{point / 1e9:.0f}", f"{k[index]:.4f}", str(kind[index]),
                                  f"{stage_gain.db(gain[index]):.3f}", f"{stage_gain.db(u[index]):.3f}",
                                  f"{stage_gain.db(gm[index]):.3f}", f"{under / 1e9:.0f}", f"{least:.4f}", *extra]))
    return rows


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Feedback around stage 2 of the extracted core, against 15 dB.")
    parser.add_argument("--core", type=Path, default=tune_match.EXTRACTED, help="the core's netlist")
    parser.add_argument("--run-dir", type=Path, default=RUN_DIR)
    parser.add_argument("--table", type=Path, default=TABLE)
    arguments = parser.parse_args(argv)
    if not arguments.core.exists():
        raise SystemExit(f"{arguments.core} is missing: run make extract first")

    # Stage ports at each corner: the deck as it is, and with stage 2's emitter port
    stages, plain, stage1 = {}, {}, {}
    for corner in CORNERS:
        folder = arguments.run_dir / corner
        frequency, vectors = read_vectors(run_ports(corner, folder / "plain", arguments.core, False), 13)
        frequency_e, vectors_e = read_vectors(run_ports(corner, folder / "emitter", arguments.core, True), 9)
        if len(frequency) != len(frequency_e) or not np.allclose(frequency, frequency_e):
            raise SystemExit(f"{corner}: the two stage runs have different sweeps")
        plain[corner] = vectors[:, 9:].reshape(-1, 2, 2)
        stage1[corner] = vectors[:, :9]
        stages[corner] = (frequency, s_to_y(vectors_e.reshape(-1, 3, 3)))
        # The emitter port closed by a short must give the deck's own stage.
        shorted = y_to_s(embed(stages[corner][1], 2 * np.pi * frequency, {}))
        if not np.allclose(shorted, plain[corner], atol=1e-5):
            raise SystemExit(f"{corner}: stage 2 with its emitter port shorted differs from the deck's stage 2")

    # Grid search
    bare = {corner: figures(plain[corner]) for corner in CORNERS}
    best, above_bare = search(stages, bare)
    count = sum(int(np.prod([len(GRIDS[name]) for name in topology])) for topology in TOPOLOGIES)
    print(f"{count} embeddings searched, {len(above_bare)} kept with more MAG than the bare stage")
    if above_bare:
        least = min(elements.get("l_bc", np.inf) for elements in above_bare)
        print(f"least base-collector inductor among them {least * 1e12:.4g} pH, "
              f"self-resonance estimate {self_resonance(least) / 1e9:.0f} GHz")

    # Cascade bounds
    def bound(name, stage2):
        folder = arguments.run_dir / "cascade" / name
        folder.mkdir(parents=True, exist_ok=True)
        paths = [folder / f"ports_{corner}.txt" for corner in CORNERS]
        for path, corner in zip(paths, CORNERS):
            write_stage_file(path, stages[corner][0], stage1[corner], stage2[corner])
        return cascade(paths, folder)

    bare_bound = bound("bare", plain)
    rows = table_rows("bare", "none", {}, bare, stages, bare_bound)
    print(f"{'bare':10s} {'':16s} MAG {stage_gain.db(bare['tt'][1][np.argmin(np.abs(stages['tt'][0] - FQ))]):6.2f} dB"
          f"  cascade {bare_bound[0]:.1f} dB")
    chosen = chosen_for_cascade(best)
    for (topology, rule), (mag, elements) in sorted(best.items(), key=lambda item: -item[1][0]):
        result = evaluate(stages, elements)
        figures_cascade = None
        if (topology, rule) in chosen:
            embedded = {corner: y_to_s(embed(stages[corner][1], 2 * np.pi * stages[corner][0], elements)) for corner in CORNERS}
            figures_cascade = bound(f"{'_'.join(topology)}_{rule}", embedded)
        rows += table_rows("+".join(topology), rule, elements, result, stages, figures_cascade)
        text = ", ".join(f"{name} {value / UNITS[name][1]:.4g} {UNITS[name][0]}" for name, value in elements.items())
        print(f"{'+'.join(topology):10s} {rule:16s} MAG {stage_gain.db(mag):6.2f} dB  ({text})"
              + (f"  cascade {figures_cascade[0]:.1f} dB" if figures_cascade else ""))

    # The inductor alone over its grid, at 140 GHz, kept or not
    for inductance in GRIDS["l_bc"]:
        rows += table_rows("l_bc", "scan", {"l_bc": inductance}, evaluate(stages, {"l_bc": inductance}), stages, None, (FQ,))

    arguments.table.write_text(f"# generated by {COMMAND}\n{HEADER}\n" + "\n".join(rows) + "\n")
    print(f"written {arguments.table}")


if __name__ == "__main__":
    sys.exit(main())
