#!/usr/bin/env python3
# ==============================================================================
# node_caps.py : wiring capacitance of the core's RF nodes
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "lna_core.spice"
RF_NODES  = ["b1", "c1", "b2", "c2", "b3", "c3", "e1", "e2", "e3"]
NUMBER    = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_caps(text):
    """Wiring capacitors of an extracted netlist, as {(net, net): farad}, with the
    pieces that resistance extraction splits off (net__...) folded into their net."""
    caps = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not re.match(r"(?i)^c", line):
            continue
        fields = line.split()
        if len(fields) < 4 or not re.fullmatch(NUMBER, fields[3]):
            raise ValueError(f"line {number}: not a capacitor with a value: {line}")
        first, second = (field.split("__")[0] for field in fields[1:3])
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        caps[key] = caps.get(key, 0.0) + float(fields[3])
    if not caps:
        raise ValueError("no wiring capacitors found")
    return caps


def node_table(caps, nodes=RF_NODES):
    """Each node's total wiring capacitance, its share to vss and its three largest couplings."""
    table = {}
    for node in nodes:
        links = {(a if b == node else b): value for (a, b), value in caps.items() if node in (a, b)}
        if not links:
            raise ValueError(f"node {node} has no wiring capacitance")
        table[node] = {"total": sum(links.values()), "vss": links.get("vss", 0.0),
                       "largest": sorted(links.items(), key=lambda item: -item[1])[:3]}
    return table


def coupling(caps, first, second):
    return caps.get(tuple(sorted((first, second))), 0.0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default=str(EXTRACTED))
    arguments = parser.parse_args()
    path = Path(arguments.netlist)
    if not path.exists():
        raise SystemExit(f"{path} is missing: run make extract first")
    caps = read_caps(path.read_text())
    table = node_table(caps)
    print(f"{'node':6s} {'total fF':>9s} {'to vss fF':>10s}  largest couplings (fF)")
    for node, row in table.items():
        largest = ", ".join(f"{other} {value * 1e15:.2f}" for other, value in row["largest"])
        print(f"{node:6s} {row['total'] * 1e15:9.2f} {row['vss'] * 1e15:10.2f}  {largest}")
    for stage in (1, 2, 3):
        print(f"b{stage} to c{stage} {coupling(caps, f'b{stage}', f'c{stage}') * 1e15:.3f} fF")


if __name__ == "__main__":
    sys.exit(main())
