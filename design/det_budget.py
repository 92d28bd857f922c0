#!/usr/bin/env python3
# ==============================================================================
# det_budget.py : detector budget at the design corners
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings  # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = "design/det_budget.toml"
BENCH   = "det_budget"
TABLE   = ROOT / "doc" / "det_budget.csv"
RUN_DIR = ROOT / "build" / "det_budget"
COMMAND = "make det-budget (design/det_budget.py)"
SIGNOFF = "signoff"

CORNERS = ("tt", "slow_cold", "fast_hot", "hbt_wcs_hot_low")

FIGURES = ("i_s_dark_ua", "i_d_dark_ua", "r_l_ohm", "p_del_nw", "resp_del_kv_w",
           "noise_1m_nv", "noise_1k_nv", "nep_1m_pw", "nep_1k_pw",
           "vid_s_v", "vid_d_v", "vbd_v", "i_s_drift_pct", "i_d_drift_pct")

# A printed figure, as signoff reads it: a plot name may stand before it.
VALUE = re.compile(r"(?m)^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)")


class BudgetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

class Corner(NamedTuple):
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str
    cap:     str
    hbt:     str


def load_corners(path):
    """Corners of a configuration and of every file that it includes."""
    try:
        entries = crossings.load_config(path)["corner"]
    except crossings.RunError as error:
        raise BudgetError(str(error)) from None
    corners = {}
    for entry in entries:
        try:
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                            float(entry["temp"]), entry["res"], entry["cap"], entry["hbt"])
        except KeyError as error:
            raise BudgetError(f"{path}: corner {entry.get('name', '?')} has no {error.args[0]}") from None
    return corners


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

def read_figures(path):
    """The budget figures that one ngspice log prints, each exactly once."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from None

    found = {}
    for name, text_value in VALUE.findall(text):
        if name not in FIGURES:
            continue
        if name in found:
            raise BudgetError(f"{path}: {name} is printed more than once")
        try:
            value = float(text_value)
        except ValueError:
            raise BudgetError(f"{path}: {name} = {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise BudgetError(f"{path}: {name} = {text_value} is not finite")
        found[name] = value

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BudgetError(f"{path}: no {', '.join(missing)}")
    return found


def simulate(corners, run_dir, schematic=True, signoff=SIGNOFF):
    arguments = [CONFIG, BENCH, "--corner", ",".join(corners), "-j", "2", "--samples", "0"]
    arguments += ["--schematic"] if schematic else []
    try:
        crossings.sim(arguments, run_dir, (signoff,))
    except crossings.RunError as error:
        raise BudgetError(str(error)) from None

    # A corner that gave no figure has a log without them, so it fails here.
    return {corner: read_figures(Path(run_dir) / "spec" / BENCH / corner / "run.log") for corner in corners}


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

HEADER = ("condition,process,vdd_v,temp_c,hbt,i_s_ua,i_d_ua,r_l_ohm,p_del_nw,resp_del_kv_w,"
          "noise_1m_nv,noise_1k_nv,nep_1m_pw,nep_1k_pw,vid_s_v,vid_d_v,vbd_v,vbc_s_v")


def rows(corners, figures):
    for corner in corners:
        value = figures[corner.name]
        yield (corner.name, corner.process, f"{corner.vdd:.2f}", f"{corner.temp:g}", corner.hbt,
               f"{value['i_s_dark_ua']:.2f}", f"{value['i_d_dark_ua']:.2f}", f"{value['r_l_ohm']:.0f}",
               f"{value['p_del_nw']:.1f}", f"{value['resp_del_kv_w']:.2f}",
               f"{value['noise_1m_nv']:.1f}", f"{value['noise_1k_nv']:.1f}",
               f"{value['nep_1m_pw']:.3f}", f"{value['nep_1k_pw']:.3f}",
               f"{value['vid_s_v']:.3f}", f"{value['vid_d_v']:.3f}", f"{value['vbd_v']:.3f}",
               f"{value['vbd_v'] - value['vid_s_v']:+.3f}")


def write_table(corners, figures, path, netlist):
    lines = [f"# Generated from the {netlist} by {COMMAND}, do not edit", HEADER]
    lines += [",".join(row) for row in rows(corners, figures)]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def format_table(corners, figures):
    title = (f"{'condition':<16} {'Ic/uA':>6} {'R_L/ohm':>7} {'kV/W':>6} {'nV 1M':>6} {'nV 1k':>6} "
             f"{'pW 1M':>6} {'pW 1k':>6} {'vid/V':>6} {'vbc/V':>6}")
    lines = [title, "-" * len(title)]
    for row in rows(corners, figures):
        name, _, _, _, _, i_s, _, r_l, _, resp, n1m, n1k, nep1m, nep1k, vid_s, _, _, vbc = row
        lines.append(f"{name:<16} {i_s:>6} {r_l:>7} {resp:>6} {n1m:>6} {n1k:>6} "
                     f"{nep1m:>6} {nep1k:>6} {vid_s:>6} {vbc:>6}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Budget of lna_det alone at the design corners.")
    parser.add_argument("--run-dir",   type=Path, default=RUN_DIR, help="signoff sim output folder")
    parser.add_argument("--table",     type=Path, default=TABLE,   help="CSV to write")
    parser.add_argument("--extracted", action="store_true",        help="simulate the drawn detector")
    args = parser.parse_args(argv)

    try:
        table = load_corners(CONFIG)
        missing = [name for name in CORNERS if name not in table]
        if missing:
            raise BudgetError(f"{CONFIG}: no corner {', '.join(missing)}")
        corners = [table[name] for name in CORNERS]
        figures = simulate(CORNERS, args.run_dir, schematic=not args.extracted)
    except BudgetError as error:
        print(f"det_budget: {error}", file=sys.stderr)
        return 1

    write_table(corners, figures, args.table, "extracted layout" if args.extracted else "schematic")
    print(format_table(corners, figures))
    print(f"\nwritten {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
