#!/usr/bin/env python3
# ==============================================================================
# tune_match.py : fits the match cells' element values to the gain targets
# ==============================================================================
"""Nelder-Mead over the .param values of the four match cells.

Each evaluation runs benches/sp_on.sp through ngspice at the corners of the
locked limits, with the kit's model sections, and scores S21, S11 and mu.
The fitted values are written back into cells/ only with --write.
"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")

# ------------------------------------------------------------------------------
# Corners, read from the locked limits
# ------------------------------------------------------------------------------
with open(ROOT / "signoff/lna.limits.toml", "rb") as limits:
    CORNERS = {corner.pop("name"): corner for corner in tomllib.load(limits)["corner"]}

# ------------------------------------------------------------------------------
# Tuned values: cell, parameter
# ------------------------------------------------------------------------------
TUNED = [
    ("lna_match_in", "lline"), ("lna_match_in", "lbase"), ("lna_match_in", "lemit"), ("lna_match_in", "wblk"),
    ("lna_match_12", "lstub"), ("lna_match_12", "lline"), ("lna_match_12", "wblk"),
    ("lna_match_23", "lstub"), ("lna_match_23", "lline"), ("lna_match_23", "wblk"),
    ("lna_match_out", "lstub"), ("lna_match_out", "lline"), ("lna_match_out", "wblk"),
]
UNITS = {"p": 1e-12, "u": 1e-6}
LIMITS = {"l": (2e-12, 300e-12), "w": (2.5e-6, 40e-6)}
FIGURES = ("s21_min_db", "s11_max_db", "s21_140_db", "mu_min_q140")
CELLS = ["lna_core", "lna_switch", "lna_match_in", "lna_match_12", "lna_match_23", "lna_match_out"]


def header(corner):
    c = CORNERS[corner]
    dio = c["process"] if c["process"] in ("ss", "ff") else "tt"
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}", f".lib {MODELS}/cornerMOShv.lib mos_{c['process']}",
             f".lib {MODELS}/cornerRES.lib res_{c['res']}", f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
             f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}", f".lib {MODELS}/cornerDIO.lib dio_{dio}",
             f".include {STDCELL}", f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    return "\n".join(lines)


def read_values(texts):
    values = []
    for cell, name in TUNED:
        match = re.search(rf"(?m)^\.param {name}\s*=\s*([\d.]+)([pu])", texts[cell])
        if not match:
            raise SystemExit(f"{cell}: no .param {name}")
        values.append(float(match[1]) * UNITS[match[2]])
    return np.array(values)


def with_values(texts, values):
    texts = dict(texts)
    for (cell, name), value in zip(TUNED, values):
        unit = "p" if name.startswith("l") else "u"
        number = f"{value / UNITS[unit]:.3g}{unit}"
        texts[cell] = re.sub(rf"(?m)^(\.param {name}\s*=\s*)\S+", lambda m: m[1] + number, texts[cell])
    return texts


def bench_deck(bench, corner, cells, control=None, segments=True):
    """A bench as a standalone deck: kit models, the given cell files, whole paths.

    control replaces the bench's own .control block and all that follows it.
    Without segments the segmented mu sweeps are left out.
    """
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    if control is not None:
        body = body.split(".control")[0] + f".control\n{control}\n.endc\n.end\n"
    if not segments:
        body = body.replace(".include mu_segments.spice\n", "")

    def place(match):
        indent, name = match[1], match[2]
        path = Path(cells) / "lna_top.spice" if name == "../cells/lna_top.spice" else ROOT / "benches" / name
        return f"{indent}.include {path}"

    body = re.sub(r"(?m)^(\s*)\.include (\S+)", place, body)
    includes = "\n".join(f".include {Path(cells) / cell}.spice" for cell in CELLS)
    return f"{bench} {corner}\n{header(corner)}\n{includes}\n{body}"


def simulate(texts, corner, folder):
    folder = Path(folder)
    for cell, text in texts.items():
        (folder / f"{cell}.spice").write_text(text)
    # The segmented mu sweeps are judged in the bench itself, not in the fit.
    (folder / "deck.sp").write_text(bench_deck("sp_on.sp", corner, folder, segments=False))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", done.stdout))
    if done.returncode or re.search(r"(?mi)^\s*error", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    try:
        return {name: float(found[name]) for name in FIGURES}
    except (KeyError, ValueError):
        raise RuntimeError(f"ngspice gave no figures at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


def spiceinit(folder):
    lines = ["set num_threads=1"] + [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def score(figures):
    tt, cold, hot = figures["tt"], figures["slow_cold"], figures["fast_hot"]
    cost = -tt["s21_140_db"] - 0.3 * tt["s21_min_db"] - 0.3 * cold["s21_min_db"] - 0.1 * hot["s21_min_db"]
    cost += sum(2 * max(0, f["s11_max_db"] + 8.5) for f in (tt, cold, hot))
    cost += sum(400 * max(0, 1.0005 - f["mu_min_q140"]) for f in (tt, cold, hot))
    return cost


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--evaluations", type=int, default=400)
    parser.add_argument("--random", type=int, default=0, help="random starts tried before the simplex")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--write", action="store_true")
    arguments = parser.parse_args()

    texts = {name: (ROOT / f"cells/{name}.spice").read_text() for name in CELLS + ["lna_top"]}
    start = read_values(texts)
    folders = {corner: tempfile.mkdtemp(prefix=f"tune_{corner}_") for corner in CORNERS}
    for folder in folders.values():
        spiceinit(folder)
    low = np.array([LIMITS[name[0]][0] for _, name in TUNED])
    # L_E stays a real degeneration of stage 1, for its noise and input match.
    low[TUNED.index(("lna_match_in", "lemit"))] = 10e-12
    high = np.array([LIMITS[name[0]][1] for _, name in TUNED])
    best = {"cost": math.inf}

    def evaluate(logs):
        values = np.clip(np.exp(logs), low, high)
        trial = with_values(texts, values)
        with concurrent.futures.ThreadPoolExecutor(len(CORNERS)) as pool:
            runs = {corner: pool.submit(simulate, trial, corner, folders[corner]) for corner in CORNERS}
            figures = {corner: run.result() for corner, run in runs.items()}
        cost = score(figures)
        if cost < best["cost"]:
            best.update(cost=cost, values=values, figures=figures)
            print(f"{cost:8.3f}  " + "  ".join(f"{c}: " + " ".join(f"{figures[c][n]:6.2f}" for n in FIGURES) for c in CORNERS), flush=True)
        return cost

    generator = np.random.default_rng(arguments.seed)
    for _ in range(arguments.random):
        evaluate(generator.uniform(np.log(low * 2), np.log(high / 2)))
    if arguments.random:
        start = best["values"]
    minimize(evaluate, np.log(start), method="Nelder-Mead",
             options={"maxfev": arguments.evaluations, "xatol": 1e-3, "fatol": 1e-3, "initial_simplex": None})
    for (cell, name), value in zip(TUNED, best["values"]):
        print(f"{cell:14s} {name:6s} {value:.4g}")
    if arguments.write:
        final = with_values(texts, best["values"])
        for cell in ("lna_match_in", "lna_match_12", "lna_match_23", "lna_match_out"):
            (ROOT / f"cells/{cell}.spice").write_text(final[cell])


if __name__ == "__main__":
    sys.exit(main())
