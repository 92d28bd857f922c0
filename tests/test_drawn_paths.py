# ==============================================================================
# test_drawn_paths.py : lna_top and match cells against the drawn core
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DISTANCES = ROOT / "build" / "gds" / "lna_core.distances"

sys.path.insert(0, str(ROOT / "design"))
import tune_match  # noqa: E402

UNITS = {"p": 1e-12, "u": 1e-6, "": 1.0}


def params(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    found = {}
    for name, number, unit in re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*([\d.]+)([pu]?)\b", text):
        found[name] = float(number) * UNITS[unit]
    return found


@pytest.fixture(scope="module")
def drawn():
    """The figures that make gds printed, as name: (value, unit); pH and ohm kept apart."""
    if not DISTANCES.exists():
        pytest.fail(f"{DISTANCES} is missing: make gds writes it")
    table = {}
    for line in DISTANCES.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        table[(fields[0], fields[-1])] = float(fields[-2])
    return table


# ------------------------------------------------------------------------------
# Drawn paths carried by lna_top
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("parameter, figure, unit, scale", [
    ("lbstrap", "base_strap", "pH", 1e-12), ("lcstrap", "collector_strap", "pH", 1e-12),
    ("rbstrap", "base_strap", "ohm", 1.0), ("rcstrap", "collector_strap", "ohm", 1.0),
    ("lepath", "emitter_ground", "pH", 1e-12), ("lvc1", "vc1_loop", "pH", 1e-12),
    ("lvc2", "vc2_loop", "pH", 1e-12), ("lvc3", "vc3_loop", "pH", 1e-12),
])
def test_lna_top_carries_the_drawn_path(drawn, parameter, figure, unit, scale):
    assert params("lna_top")[parameter] == pytest.approx(drawn[(figure, unit)] * scale, rel=0.01)


# ------------------------------------------------------------------------------
# Least lengths in the match cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell, parameter, figure", [
    ("lna_match_in", "lline", "rfin_edge_to_b1"), ("lna_match_12", "lline", "c1_to_b2"),
    ("lna_match_23", "lline", "c2_to_b3"), ("lna_match_out", "lline", "c3_to_rfout_edge"),
])
def test_match_cell_spans_its_drawn_gap(drawn, cell, parameter, figure):
    assert params(cell)[parameter] >= drawn[(figure, "pH")] * 1e-12 * (1 - 1e-3)


def test_emitter_degeneration_includes_the_drawn_path(drawn):
    total = params("lna_match_in")["lemit"] + drawn[("emitter_ground", "pH")] * 1e-12
    assert total >= 10e-12 * (1 - 1e-3)


# ------------------------------------------------------------------------------
# The fit's reading of the table
# ------------------------------------------------------------------------------

def test_fit_reads_the_table(monkeypatch, tmp_path):
    table = tmp_path / "lna_core.distances"
    table.write_text("# written by hand\n"
                     "rfin_edge_to_b1 36.00 um 14.40 pH\nc1_to_b2 8.00 um 3.20 pH\nc2_to_b3 9.00 um 3.60 pH\n"
                     "c3_to_rfout_edge 20.00 um 8.00 pH\nemitter_ground 5.61 pH\nbase_strap 2.36 ohm\n")
    monkeypatch.setattr(tune_match, "DISTANCES", table)
    minima = tune_match.drawn_minima()
    assert minima[("lna_match_12", "lline")] == pytest.approx(3.2e-12)
    assert minima[("lna_match_23", "lline")] == pytest.approx(3.6e-12)
    assert minima[("lna_match_out", "lline")] == pytest.approx(8e-12)
    assert minima["emitter_ground"] == pytest.approx(5.61e-12)


GOOD_TABLE = ("rfin_edge_to_b1 36.00 um 14.40 pH\nc1_to_b2 8.00 um 3.20 pH\nc2_to_b3 8.00 um 3.20 pH\n"
              "c3_to_rfout_edge 20.00 um 8.00 pH\nemitter_ground 5.61 pH\nvc1_loop 81.56 pH\n")


@pytest.mark.parametrize("old, new, message", [
    ("c2_to_b3 8.00 um 3.20 pH\n", "", "no figure for c2_to_b3"),
    ("c1_to_b2 8.00 um", "c1_to_b2 8.00 mm", "unreadable line"),
    ("c3_to_rfout_edge 20.00 um 8.00", "c3_to_rfout_edge 20.00 um 8.O0", "unreadable number"),
    ("rfin_edge_to_b1 36.00", "rfin_edge_to_b1 thirty-six", "unreadable number"),
], ids=["row missing", "wrong unit", "garbled inductance", "garbled length"])
def test_fit_refuses_a_bad_table(monkeypatch, tmp_path, old, new, message):
    table = tmp_path / "lna_core.distances"
    assert old in GOOD_TABLE
    table.write_text(GOOD_TABLE.replace(old, new))
    monkeypatch.setattr(tune_match, "DISTANCES", table)
    with pytest.raises(SystemExit, match=message):
        tune_match.drawn_minima()


def test_fit_reads_the_good_table(monkeypatch, tmp_path):
    table = tmp_path / "lna_core.distances"
    table.write_text(GOOD_TABLE)
    monkeypatch.setattr(tune_match, "DISTANCES", table)
    assert len(tune_match.drawn_minima()) == len(tune_match.DRAWN)


def test_fit_refuses_a_missing_table(monkeypatch, tmp_path):
    monkeypatch.setattr(tune_match, "DISTANCES", tmp_path / "none.distances")
    with pytest.raises(SystemExit, match="make gds"):
        tune_match.drawn_minima()
