#!/usr/bin/env python3
# ==============================================================================
# tune_match.py : fits the match cells' element values to the gain targets
# ==============================================================================
"""Nelder-Mead over the .param values of the four match cells.

Each evaluation runs benches/sp_on.sp and benches/noise.sp through ngspice at
the corners of the locked limits, on the extracted core, with the kit's model
sections.  S21 at 140 GHz at tt is the objective; S11, mu, the noise figure
and the drawn line lengths are held as constraints.  The fitted values are
written back into cells/ only with --write.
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
    ("lna_match_12", "wdec"), ("lna_match_23", "wdec"), ("lna_match_out", "wdec"),
]
UNITS = {"p": 1e-12, "u": 1e-6}
LIMITS = {"l": (2e-12, 300e-12), "w": (2.5e-6, 40e-6)}
SP_FIGURES = ("s21_min_db", "s11_max_db", "s21_140_db", "mu_min_q140")
FIGURES = SP_FIGURES + ("nf_140_db",)
CELLS = ["lna_core", "lna_switch", "lna_feed", "lna_match_in", "lna_match_12", "lna_match_23", "lna_match_out"]
EXTRACTED = ROOT / "build/extracted/lna_core.spice"
DISTANCES = ROOT / "build/gds/lna_core.distances"

# Least inductance of each tuned element from the drawing: a series line
# bridges its port gap, and L_E includes the drawn emitter path.
DRAWN = {("lna_match_in", "lline"): "rfin_edge_to_b1", ("lna_match_12", "lline"): "c1_to_b2",
         ("lna_match_23", "lline"): "c2_to_b3", ("lna_match_out", "lline"): "c3_to_rfout_edge",
         "emitter_ground": "emitter_ground"}

# Constraints
S11_FAST_HOT = -8.0
S11_ANY      = -7.0
MU_LEAST     = 1.00002    # the row asks for mu above 1; near 1 GHz the DC blocks hold it at 1.0001
NF_MOST      = 8.0


def drawn_minima():
    """Least inductance of each drawn element, from the layout script's table."""
    if not DISTANCES.exists():
        raise SystemExit(f"{DISTANCES} is missing: run make gds first")
    table = {}
    for line in DISTANCES.read_text().splitlines():
        fields = line.split()
        if line.startswith("#") or not fields:
            continue
        if len(fields) == 3 and fields[-1] == "ohm":
            continue
        if len(fields) not in (3, 5) or fields[-1] != "pH" or (len(fields) == 5 and fields[2] != "um"):
            raise SystemExit(f"{DISTANCES}: unreadable line: {line}")
        try:
            numbers = [float(field) for field in fields[1:-1] if field != "um"]
        except ValueError:
            raise SystemExit(f"{DISTANCES}: unreadable number in: {line}") from None
        table[fields[0]] = numbers[-1] * 1e-12
    missing = sorted(set(DRAWN.values()) - set(table))
    if missing:
        raise SystemExit(f"{DISTANCES}: no figure for {', '.join(missing)}")
    return {key: table[name] for key, name in DRAWN.items()}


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


def run_deck(folder, name, text, figures, corner):
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", done.stdout))
    if done.returncode or re.search(r"(?mi)^\s*error", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed on {name} at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    try:
        return {figure: float(found[figure]) for figure in figures}
    except (KeyError, ValueError):
        raise RuntimeError(f"ngspice gave no figures on {name} at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


def simulate(texts, corner, folder):
    folder = Path(folder)
    for cell, text in texts.items():
        (folder / f"{cell}.spice").write_text(text)
    # The segmented mu sweeps are judged in the bench itself, not in the fit.
    figures = run_deck(folder, "sp.sp", bench_deck("sp_on.sp", corner, folder, segments=False), SP_FIGURES, corner)
    figures.update(run_deck(folder, "noise.sp", bench_deck("noise.sp", corner, folder), ("nf_140_db",), corner))
    return figures


def spiceinit(folder):
    lines = ["set num_threads=1"] + [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def score(figures):
    """S21 at 140 GHz at tt, less steep penalties for every constraint missed."""
    cost = -figures["tt"]["s21_140_db"]
    cost += 20 * max(0, figures["fast_hot"]["s11_max_db"] - S11_FAST_HOT)
    for corner in figures.values():
        cost += 20 * max(0, corner["s11_max_db"] - S11_ANY)
        cost += 4000 * max(0, MU_LEAST - corner["mu_min_q140"])
        cost += 20 * max(0, corner["nf_140_db"] - NF_MOST)
    return cost


def feasible(figures):
    return (figures["fast_hot"]["s11_max_db"] <= S11_FAST_HOT
            and all(c["s11_max_db"] <= S11_ANY and c["mu_min_q140"] >= MU_LEAST and c["nf_140_db"] <= NF_MOST
                    for c in figures.values()))


def bounds():
    """Least and greatest value of each tuned element, in the order of TUNED."""
    low = np.array([LIMITS[name[0]][0] for _, name in TUNED])
    high = np.array([LIMITS[name[0]][1] for _, name in TUNED])
    # L_E stays a real degeneration of stage 1, for its noise and input match:
    # 10 pH in all with the drawn emitter path that lna_top carries.
    minima = drawn_minima()
    low[TUNED.index(("lna_match_in", "lemit"))] = 10e-12 - minima.pop("emitter_ground")
    for key, least in minima.items():
        low[TUNED.index(key)] = max(low[TUNED.index(key)], least)
    # The input block charges through R_B at the enable edge; above 0.5 pF
    # (18 um) the supply current is still settling 50 ns later.
    high[TUNED.index(("lna_match_in", "wblk"))] = 18e-6
    # each stub's RF short stays well below its reactance, at 0.2 pF or more
    for cell in ("lna_match_12", "lna_match_23", "lna_match_out"):
        low[TUNED.index((cell, "wdec"))] = 12e-6
    return low, high


def main():
    # scipy is needed only by the fit, not by the tests that import this module
    from scipy.optimize import minimize

    parser = argparse.ArgumentParser()
    parser.add_argument("--evaluations", type=int, default=400)
    parser.add_argument("--random", type=int, default=0, help="random starts tried before the simplex")
    parser.add_argument("--spread", type=float, default=0.0,
                        help="random starts within this log spread of the cells' values, not over the whole range")
    parser.add_argument("--restarts", type=int, default=1, help="simplex runs, each from the best so far")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--write", action="store_true")
    parser.add_argument("--schematic", action="store_true", help="fit on the core's schematic, not its extraction")
    parser.add_argument("--best", default="build/fit/best.txt", help="where the best values so far are kept")
    arguments = parser.parse_args()

    texts = {name: (ROOT / f"cells/{name}.spice").read_text() for name in CELLS + ["lna_top"]}
    if not arguments.schematic:
        if not EXTRACTED.exists():
            raise SystemExit(f"{EXTRACTED} is missing: run make gds and signoff extract first")
        texts["lna_core"] = EXTRACTED.read_text()
    start = read_values(texts)
    folders = {corner: tempfile.mkdtemp(prefix=f"tune_{corner}_") for corner in CORNERS}
    for folder in folders.values():
        spiceinit(folder)
    low, high = bounds()
    start = np.clip(start, low, high)
    best = {"cost": math.inf}

    def evaluate(logs):
        values = np.clip(np.exp(logs), low, high)
        trial = with_values(texts, values)
        with concurrent.futures.ThreadPoolExecutor(len(CORNERS)) as pool:
            runs = {corner: pool.submit(simulate, trial, corner, folders[corner]) for corner in CORNERS}
            figures = {corner: run.result() for corner, run in runs.items()}
        cost = score(figures)
        if cost < best["cost"]:
            best.update(cost=cost, values=values, figures=figures, feasible=feasible(figures))
            record = Path(arguments.best)
            record.parent.mkdir(parents=True, exist_ok=True)
            record.write_text(f"cost {cost:.4f} {'met' if best['feasible'] else 'missed'}\n" +
                              "".join(f"{cell} {name} {value:.4g}\n" for (cell, name), value in zip(TUNED, values)))
            print(f"{cost:8.3f}  " + "  ".join(f"{c}: " + " ".join(f"{figures[c][n]:8.5f}" if n.startswith("mu") else f"{figures[c][n]:6.2f}" for n in FIGURES) for c in CORNERS), flush=True)
        return cost

    generator = np.random.default_rng(arguments.seed)
    for _ in range(arguments.random):
        if arguments.spread:
            evaluate(np.log(start) + generator.normal(0, arguments.spread, len(start)))
        else:
            evaluate(generator.uniform(np.log(low * 2), np.log(high / 2)))
    if arguments.random:
        start = best["values"]
    for _ in range(arguments.restarts):
        minimize(evaluate, np.log(start), method="Nelder-Mead",
                 options={"maxfev": arguments.evaluations, "xatol": 1e-3, "fatol": 1e-3, "initial_simplex": None})
        start = best["values"]
    for (cell, name), value in zip(TUNED, best["values"]):
        print(f"{cell:14s} {name:6s} {value:.4g}")
    for corner, figures in best["figures"].items():
        print(f"{corner:10s} " + "  ".join(f"{name} {value:.3f}" for name, value in figures.items()))
    print("constraints met" if best["feasible"] else "constraints MISSED")
    if arguments.write and not best["feasible"]:
        raise SystemExit("the best fit misses a constraint, so cells/ are left as they are")
    if arguments.write:
        final = with_values(texts, best["values"])
        for cell in ("lna_match_in", "lna_match_12", "lna_match_23", "lna_match_out"):
            (ROOT / f"cells/{cell}.spice").write_text(final[cell])


if __name__ == "__main__":
    sys.exit(main())
