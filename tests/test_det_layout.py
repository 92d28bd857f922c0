# ==============================================================================
# test_det_layout.py : detector input wiring against hand sums and extraction
# ==============================================================================

import math
import os
import sys
from pathlib import Path

import pya
import pytest

ROOT = Path(__file__).resolve().parents[1]
DISTANCES = ROOT / "build" / "gds" / "lna_det.distances"
EXTRACTED = ROOT / "build" / "extracted" / "lna_det.spice"
KIT_STACK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
EPSILON = 8.854e-18 * 4.0          # F/um in the made-up stack

sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "design"))
import node_caps  # noqa: E402
import wiring  # noqa: E402

# Every metal 0.5 um thick, 1 um of oxide (er 4) under each, silicon below
# the first 1 um.
STACK = """DIELECTRIC air {THICKNESS=5.0 ER=1.0}
CONDUCTOR TopMetal2 {THICKNESS=0.5}
DIELECTRIC ox7 {THICKNESS=1.5 ER=4.0}
CONDUCTOR TopMetal1 {THICKNESS=0.5}
DIELECTRIC ox6 {THICKNESS=1.5 ER=4.0}
CONDUCTOR Metal5 {THICKNESS=0.5}
DIELECTRIC ox5 {THICKNESS=1.5 ER=4.0}
CONDUCTOR Metal4 {THICKNESS=0.5}
DIELECTRIC ox4 {THICKNESS=1.5 ER=4.0}
CONDUCTOR Metal3 {THICKNESS=0.5}
DIELECTRIC ox3 {THICKNESS=1.5 ER=4.0}
CONDUCTOR Metal2 {THICKNESS=0.5}
DIELECTRIC ox2 {THICKNESS=1.5 ER=4.0}
CONDUCTOR Metal1 {THICKNESS=0.5}
DIELECTRIC ox1 {THICKNESS=1.0 ER=4.0}
CONDUCTOR Activ {THICKNESS=0.4}
DIELECTRIC Trench {THICKNESS=0.4 ER=4.0}
"""


@pytest.fixture
def stack(tmp_path):
    path = tmp_path / "stack.itf"
    path.write_text(STACK)
    return wiring.read_stack(path)


def capacitance(boxes, net, stack):
    """wiring_ff of net among (level, x1, y1, x2, y2) boxes drawn in one cell."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for level, *corners in boxes:
        top.shapes(layout.layer(*wiring.METALS[level])).insert(pya.DBox(*corners))
    return wiring.wiring_ff(top, net, stack)


# ------------------------------------------------------------------------------
# Stack
# ------------------------------------------------------------------------------

def test_kit_stack_heights():
    levels = wiring.read_stack(KIT_STACK)
    assert levels["Metal2"][0] == pytest.approx(2.0, abs=0.01)
    assert levels["TopMetal2"][0] == pytest.approx(11.23, abs=0.01)
    assert levels["TopMetal2"][1] == pytest.approx(3.0)


def test_made_up_stack(stack):
    assert stack["Metal1"] == pytest.approx((1.0, 0.5, 0.25))
    assert stack["Metal3"] == pytest.approx((4.0, 0.5, 1.0))


@pytest.mark.parametrize("old, new, message", [
    ("DIELECTRIC Trench {THICKNESS=0.4 ER=4.0}\n", "", "no Trench"),
    ("CONDUCTOR Metal3 {THICKNESS=0.5}\n", "", "no Metal3"),
    ("DIELECTRIC ox2 {THICKNESS=1.5 ER=4.0}", "DIELECTRIC ox2 {THICKNESS=1.5 ER=four}", "unreadable layer"),
    ("CONDUCTOR Metal2 {THICKNESS=0.5}", "CONDUCTOR Metal2 {WMIN=0.2}", "unreadable layer"),
], ids=["no silicon", "metal missing", "garbled permittivity", "no thickness"])
def test_bad_stack_fails(tmp_path, old, new, message):
    assert old in STACK
    path = tmp_path / "stack.itf"
    path.write_text(STACK.replace(old, new))
    with pytest.raises(ValueError, match=message):
        wiring.read_stack(path)


# ------------------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------------------

def test_long_line_over_silicon(stack):
    # Sakurai and Tamaru per unit length, 1 um wide, 1 um up, 0.5 um thick
    line = (0, 0, 200, 1)
    per_um = EPSILON * (1.15 * 1.0 + 2.80 * 0.5 ** 0.222)
    assert capacitance([(1, *line)], {1: [line]}, stack) == pytest.approx(200 * per_um * 1e15, rel=0.02)


def test_stacked_metal_is_one_thick_line(stack):
    # Metal2 on Metal1 along the same outline: no more area, and edges 2 um
    # thick from Metal1's bottom to Metal2's top
    line = (0, 0, 200, 1)
    thick = EPSILON * (1.15 * 200 + 1.40 * 2.0 ** 0.222 * 402) * 1e15
    assert capacitance([(1, *line), (2, *line)], {1: [line], 2: [line]}, stack) == pytest.approx(thick, rel=1e-6)


def test_narrower_metal_above_adds_nothing(stack):
    line, strip = (0, 0, 200, 2), (1, 0.5, 199, 1.5)
    alone = capacitance([(1, *line)], {1: [line]}, stack)
    assert capacitance([(1, *line), (2, *strip)], {1: [line], 2: [strip]}, stack) == pytest.approx(alone, rel=1e-6)


def test_other_net_below_is_a_plate(stack):
    pad = (0, 0, 20, 20)
    # 1 um of oxide over Metal1, the edges still over silicon 2.5 um down
    plate = EPSILON * 400 / 1.0 * 1e15
    fringe = EPSILON * 1.40 * (0.5 / 2.5) ** 0.222 * 80 * 1e15
    assert capacitance([(1, *pad), (2, *pad)], {2: [pad]}, stack) == pytest.approx(plate + fringe, rel=1e-3)


@pytest.mark.parametrize("gap", [0.5, 2.0])
def test_neighbour_adds_its_sidewall(stack, gap):
    line = (0, 0, 100, 1)
    alone = capacitance([(1, *line)], {1: [line]}, stack)
    beside = capacitance([(1, *line), (1, 0, 1 + gap, 100, 2 + gap)], {1: [line]}, stack)
    assert beside - alone == pytest.approx(EPSILON * 0.5 * 100 / gap * 1e15, rel=0.01)


def test_far_neighbour_adds_nothing(stack):
    line = (0, 0, 100, 1)
    alone = capacitance([(1, *line)], {1: [line]}, stack)
    assert capacitance([(1, *line), (1, 0, 7, 100, 8)], {1: [line]}, stack) == pytest.approx(alone)


# ------------------------------------------------------------------------------
# Drawn input against its extraction
# ------------------------------------------------------------------------------

def test_drawn_input_matches_extraction():
    for path, maker in ((DISTANCES, "make gds"), (EXTRACTED, "signoff extract signoff/lna_det.toml lna_det")):
        if not path.exists():
            pytest.fail(f"{path} is missing: {maker} writes it")
    figures = {line.split()[0]: float(line.split()[1]) for line in DISTANCES.read_text().splitlines()
               if line.strip() and not line.startswith("#")}
    estimate = figures["in_wiring"]
    extracted = node_caps.node_table(node_caps.read_caps(EXTRACTED.read_text()), ["in"])["in"]["total"] * 1e15
    assert math.isfinite(estimate) and estimate > 0
    assert estimate == pytest.approx(extracted, rel=0.35)
