#!/usr/bin/env python3
# ==============================================================================
# match_design.py : first values of the match cells from a cascade model
# ==============================================================================
"""Differential evolution over the match cells, on a numpy cascade.

The stages come from design/stage_ports.sp as measured S-parameters, so the
search runs in seconds.  Its result is the start of tune_match.py, which
fits the same values on the whole ngspice netlist.
"""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tune_match  # noqa: E402

QUAL, Z0_LINE, FQ = 15.0, 60.0, 140e9
SHORT = {"lna_match_in": "in", "lna_match_12": "12", "lna_match_23": "23", "lna_match_out": "out"}
NAMES = [f"{SHORT[cell]}.{name}" for cell, name in tune_match.TUNED]


def read_ports(path):
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 39:
        raise ValueError(f"{path}: expected 13 complex vectors")
    frequency = table[:, 0]
    values = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(13)]
    s3 = np.array(values[:9]).T.reshape(-1, 3, 3)
    s2 = np.array(values[9:]).T.reshape(-1, 2, 2)
    return frequency, s3, s2


def strap_params():
    """lna_top's drawn strap values, as global .param lines."""
    text = (tune_match.ROOT / "cells/lna_top.spice").read_text()
    found = dict(re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)", text))
    missing = [name for name in ("lbstrap", "lcstrap", "rbstrap", "rcstrap", "lepath") if name not in found]
    if missing:
        raise SystemExit(f"cells/lna_top.spice: no .param {', '.join(missing)}")
    return "\n".join(f".param {name} = {found[name]}" for name in ("lbstrap", "lcstrap", "rbstrap", "rcstrap", "lepath"))


def measure_ports(corner, folder, core):
    """Runs design/stage_ports.sp at one corner and returns its data file."""
    deck = (tune_match.ROOT / "design/stage_ports.sp").read_text().split("\n", 1)[1]
    deck = deck.replace("../cells/lna_core.spice", str(core))
    (folder / "ports.sp").write_text(f"stage_ports {corner}\n{tune_match.header(corner)}\n{strap_params()}\n{deck}")
    done = subprocess.run(["ngspice", "-b", "ports.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    path = folder / "stage_ports.txt"
    if done.returncode or not path.exists():
        raise SystemExit(f"stage_ports failed at {corner}:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return path.rename(folder / f"ports_{corner}.txt")


def s_to_y(s, z0=50.0):
    eye = np.eye(s.shape[-1])
    return (eye - s) @ np.linalg.inv(eye + s) / z0


def y_to_abcd(y):
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    det = y11 * y22 - y12 * y21
    return np.stack([np.stack([-y22 / y21, -1 / y21], -1), np.stack([-det / y21, -y11 / y21], -1)], -2)


def series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.stack([np.stack([one, z], -1), np.stack([zero, one], -1)], -2)


def shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.stack([np.stack([one, zero], -1), np.stack([y, one], -1)], -2)


def inductor(omega, inductance):
    return 1j * omega * inductance + 2 * np.pi * FQ * inductance / QUAL


def cmim(omega, side):
    microns = side * 1e6
    capacitance = 1.5e-15 * microns ** 2 + 40e-18 * 4 * microns
    return 0.055 + 1 / (1j * omega * capacitance)


def line(omega, inductance):
    half = shunt(1j * omega * inductance / Z0_LINE ** 2 / 2)
    return half @ series(inductor(omega, inductance)) @ half


def cascade(values, frequency, y3, y2):
    p = dict(zip(NAMES, values))
    omega = 2 * np.pi * frequency
    ye = 1 / inductor(omega, p["in.lemit"])
    stage1 = y3[:, :2, :2] - y3[:, :2, 2:3] @ y3[:, 2:3, :2] / (y3[:, 2, 2] + ye)[:, None, None]
    first, later = y_to_abcd(stage1), y_to_abcd(y2)
    chain = series(cmim(omega, p["in.wblk"])) @ line(omega, p["in.lline"]) @ series(inductor(omega, p["in.lbase"])) @ first
    # a stub ends in its RF short; the feed beyond it is left out at these frequencies
    for name in ("12", "23"):
        stub = inductor(omega, p[f"{name}.lstub"]) + cmim(omega, p[f"{name}.wdec"])
        chain = chain @ shunt(1 / stub) @ series(cmim(omega, p[f"{name}.wblk"]))
        chain = chain @ line(omega, p[f"{name}.lline"]) @ later
    stub = inductor(omega, p["out.lstub"]) + cmim(omega, p["out.wdec"])
    chain = chain @ shunt(1 / stub) @ series(cmim(omega, p["out.wblk"]))
    chain = chain @ line(omega, p["out.lline"]) @ shunt(1j * omega * 10e-15)
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    r1, r2 = 50.0, 100.0
    denominator = a * r2 + b + c * r1 * r2 + d * r1
    s21 = 2 * np.sqrt(r1 * r2) / denominator
    s11 = (a * r2 + b - c * r1 * r2 - d * r1) / denominator
    return 20 * np.log10(np.abs(s21)), 20 * np.log10(np.abs(s11))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("ports", nargs="*", help="stage_ports data at tt, slow_cold and fast_hot (default: run it)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--generations", type=int, default=200)
    parser.add_argument("--schematic", action="store_true", help="the core's schematic, not its extraction")
    parser.add_argument("--write", action="store_true", help="write the values into the match cells")
    arguments = parser.parse_args()
    core = tune_match.ROOT / "cells/lna_core.spice" if arguments.schematic else tune_match.EXTRACTED
    if not arguments.ports and not core.exists():
        raise SystemExit(f"{core} is missing: run make gds and signoff extract first")

    if arguments.ports and len(arguments.ports) != 3:
        parser.error("give the data of all three corners, or none")
    scratch = Path(tempfile.mkdtemp(prefix="stage_ports_"))
    tune_match.spiceinit(scratch)
    paths = arguments.ports or [measure_ports(corner, scratch, core) for corner in ("tt", "slow_cold", "fast_hot")]
    corners = []
    for path in paths:
        frequency, s3, s2 = read_ports(path)
        band = (frequency >= 125e9 - 1) & (frequency <= 155e9 + 1)
        corners.append((frequency[band], s_to_y(s3[band]), s_to_y(s2[band])))
    inside = (corners[0][0] >= 130e9 - 1) & (corners[0][0] <= 150e9 + 1)
    centre = np.argmin(np.abs(corners[0][0] - 140e9))

    def cost(logs):
        values = np.exp(logs)
        total = 0.0
        figures = []
        for k, (frequency, y3, y2) in enumerate(corners):
            s21, s11 = cascade(values, frequency, y3, y2)
            if not np.all(np.isfinite(s21)):
                return 1e6
            least, worst = s21[inside].min(), s11[inside].max()
            figures.append((least, worst, s21[centre]))
            # Flat gain over 125 to 155 GHz keeps the networks from peaking on a pole.
            total += 0.3 * max(0, s21.max() - least - 3)
        tt, cold, hot = figures
        # S21 at 140 GHz at tt; S11 with a margin over the fit's own bounds
        total += 20 * max(0, hot[1] - (tune_match.S11_FAST_HOT - 1)) + sum(20 * max(0, f[1] - (tune_match.S11_ANY - 1)) for f in figures)
        return total - tt[2]

    # the same bounds as the fit on the netlist, drawn least lengths included
    low, high = tune_match.bounds()
    bounds = list(zip(np.log(low), np.log(high)))
    result = differential_evolution(cost, bounds, seed=arguments.seed, maxiter=arguments.generations, popsize=25, tol=1e-6, polish=True)
    values = np.exp(result.x)
    for k, (frequency, y3, y2) in enumerate(corners):
        s21, s11 = cascade(values, frequency, y3, y2)
        print(["tt", "slow_cold", "fast_hot"][k], " ".join(f"{f/1e9:.0f}:{g:.1f}/{r:.1f}" for f, g, r in zip(frequency, s21, s11)))
    for name, value in zip(NAMES, values):
        print(f"{name:10s} {value:.4g}")
    print(f"cost {result.fun:.3f}")
    if arguments.write:
        texts = {name: (tune_match.ROOT / f"cells/{name}.spice").read_text() for name in tune_match.CELLS}
        final = tune_match.with_values(texts, values)
        for cell in SHORT:
            (tune_match.ROOT / f"cells/{cell}.spice").write_text(final[cell])


if __name__ == "__main__":
    sys.exit(main())
