#!/usr/bin/env python3
# ==============================================================================
# resolution.py : pixel temperature resolution from the sign-off figures
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings  # noqa: E402
from crossings import RunError  # noqa: E402

ROOT    = crossings.ROOT
CONFIG  = "signoff/pixel.toml"
VALUES  = ROOT / "build" / "signoff" / "pixel" / "spec" / "values.csv"
TABLE   = ROOT / "doc" / "resolution.csv"
COMMAND = "make resolution (design/resolution.py)"

BOLTZMANN   = 1.380649e-23
T_REFERENCE = 290.0
T_SCENE     = 290.0
TAU_S       = 3.125e-3
MACROS      = (1, 2, 3)

FIGURES = {
    "nf_db":   "noise.nf_140_db",
    "gain_db": "pixel_sp.gt_140_db",
    "nep_pw":  "detect.nep_1m_pw",
    **{f"bn{count}_ghz": f"pixel_sp.bn{count}_ghz" for count in MACROS},
}

COLUMNS = ["corner", "macros", "cascade_gain_db", "cascade_nf_db", "bn_ghz", "t_sys_k", "macro_term_k",
           "detector_term_k", "resolution_k", "netlist"]


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

class Term(NamedTuple):
    gain_db:    float
    nf_db:      float
    bn_ghz:     float
    t_sys_k:    float
    macro_k:    float
    detector_k: float
    total_k:    float


def cascade_factor(factor, gain, count):
    """Noise factor of count equal macros in cascade (Friis)."""
    return factor + sum((factor - 1) / gain**stage for stage in range(1, count))


def resolution(nf_db, gain_db, nep_pw, bn_ghz, count, tau=TAU_S):
    """Macro and detector terms of one cascade, and their sum in quadrature.

    nep_pw is the pixel NEP referred to the pixel input, so the detector's own
    NEP is that times the gain of the one macro that the pixel holds.
    """
    for name, value in (("nf_db", nf_db), ("gain_db", gain_db), ("nep_pw", nep_pw), ("bn_ghz", bn_ghz)):
        if not math.isfinite(value):
            raise RunError(f"{name} {value} is not finite")
    if nep_pw <= 0 or bn_ghz <= 0:
        raise RunError(f"NEP {nep_pw} pW/rtHz and noise bandwidth {bn_ghz} GHz must be positive")

    gain = 10 ** (gain_db / 10)
    bandwidth = 1e9 * bn_ghz
    factor = cascade_factor(10 ** (nf_db / 10), gain, count)
    t_sys = T_REFERENCE * (factor - 1) + T_SCENE

    macro = t_sys / math.sqrt(bandwidth * tau)
    nep_detector = 1e-12 * nep_pw * gain
    detector = nep_detector / (BOLTZMANN * bandwidth * gain**count * math.sqrt(2 * tau))
    return Term(count * gain_db, 10 * math.log10(factor), bn_ghz, t_sys, macro, detector, math.hypot(macro, detector))


# ------------------------------------------------------------------------------
# Figures of one sign-off run
# ------------------------------------------------------------------------------

def corner_figures(values, rows, corner):
    """Every figure that the estimate needs at one corner, and the netlist they came from."""
    found, netlists = {}, set()
    for key, figure in FIGURES.items():
        try:
            chosen = crossings.pick(values, rows.get(figure, []), corner)
        except RunError as error:
            raise RunError(f"{figure} at {corner}: {error}") from None
        found[key] = chosen.value
        netlists.add(chosen.netlist)
    return found, "schematic" if "schematic" in netlists else "extracted"


def estimate(config, values_path):
    merged = crossings.load_config(config)
    corners = [corner["name"] for corner in merged["corner"]]
    if not corners:
        raise RunError(f"{config} has no corners")
    rows = crossings.rows_by_figure(merged["spec"])
    values = crossings.read_values(values_path)

    lines = []
    for corner in corners:
        figures, netlist = corner_figures(values, rows, corner)
        for count in MACROS:
            term = resolution(figures["nf_db"], figures["gain_db"], figures["nep_pw"],
                              figures[f"bn{count}_ghz"], count)
            lines.append({"corner": corner, "macros": count, "cascade_gain_db": f"{term.gain_db:.4g}",
                          "cascade_nf_db": f"{term.nf_db:.4g}", "bn_ghz": f"{term.bn_ghz:.4g}",
                          "t_sys_k": f"{term.t_sys_k:.4g}", "macro_term_k": f"{term.macro_k:.4g}",
                          "detector_term_k": f"{term.detector_k:.4g}", "resolution_k": f"{term.total_k:.4g}",
                          "netlist": netlist})
    return lines


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Pixel temperature resolution from one signoff run")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--table", type=Path, default=TABLE)
    options = parser.parse_args(arguments)

    try:
        lines = estimate(options.config, options.values)
    except RunError as error:
        print(f"resolution: {error}", file=sys.stderr)
        return 1

    source = options.values.relative_to(ROOT) if options.values.is_relative_to(ROOT) else options.values
    header = [f"generated by {COMMAND} from {source}",
              "estimates from .noise and the S-parameters, because ngspice has no periodic noise analysis",
              f"integration {1e3 * TAU_S:g} ms, scene {T_SCENE:g} K, cascades of one to three macros taken as G^n",
              "netlist is signoff's word for the runs, schematic while any cell of a bench has no layout; "
              "the core, the switches, the feed regulator and the detector are extracted, the networks are schematics"]
    crossings.write_table(options.table, lines, header, COLUMNS)

    print(f"{'corner':<10} {'macros':>6} {'macro K':>9} {'detector K':>11} {'total K':>9}  netlist")
    for line in lines:
        print(f"{line['corner']:<10} {line['macros']:>6} {line['macro_term_k']:>9} {line['detector_term_k']:>11} "
              f"{line['resolution_k']:>9}  {line['netlist']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
