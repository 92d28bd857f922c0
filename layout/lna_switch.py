# ==============================================================================
# lna_switch.py : draws the bias power-down switch
# ==============================================================================
# klayout -zz -r layout/lna_switch.py -rd output=build/gds/lna_switch.gds, with
# KLAYOUT_PATH at the kit's klayout folder so that the SG13_dev PCells load.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (CONT, CUT_OHM, IREF_MA, SHEET_OHM, Drawing, new_layout, um, write_outputs)  # noqa: E402

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# w and l in um and the number of gates, as in cells/lna_switch.spice
SIZE = {
    "series":   (1000.0, 0.2, 100),   # xmps, iref to vb
    "pulldown": (4.0, 0.13, 1),       # xmnp
    "inv_p":    (4.0, 0.13, 1),       # xmpi
    "inv_n":    (2.0, 0.13, 1),       # xmni
}

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
ACTIV   = (1, 0)
POLY    = (5, 0)
PSD     = (14, 0)
NWELL   = (31, 0)

CONT_OHM   = 17.0                 # a contact on Activ, sg13g2_typ.itf
CONT_SIZE  = 0.16
CONT_SPACE = 0.18
POLY_PAD   = 0.36                 # poly landing of one gate contact
STRIP_W    = 0.26                 # Metal1 over each source and drain row, wide enough for Via1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# x from the left edge, y from the bottom of the series array's Activ.  The
# small devices sit in a column on the left: the pull-down under the enb
# line, the inverter over it with the NWell edge between its halves.  The
# series array runs to the right, iref on its upper plates, vb on its lower.
TAP_X     = (0.4, 0.8)            # substrate tap column
NMOS_X    = 1.5                   # Activ left of the pull-down and the inverter's NMOS
PULL_Y    = -5.5                  # Activ bottom of the pull-down
NWELL_X   = 2.8                   # left edge of the one NWell
INV_P_X   = 3.3                   # Activ left of the inverter's PMOS
NTAP_X    = (4.5, 4.9)            # NWell tap column
ARRAY_X   = 5.6                   # Activ left of the series array
ENB_Y     = (-1.0, -0.6)          # poly gate strap and the Metal1 enb line over it
EN_Y      = (4.5, 4.86)           # en poly pads and Metal1 line
NTAP_ROW  = (0.6, 1.0)            # NWell tap above the array, from its Activ top
PLATE_GAP = 0.3                   # half gap between the iref and vb plates, Metal2 to Metal5
TM1_GAP   = 1.0                   # the same on TopMetal1
TM2_GAP   = 2.5                   # and on TopMetal2, whose wide long plates need 5 um apart
ABOVE     = 3.0                   # cell top over the array's Activ top
ROW_OVER  = 0.3                   # source rows run on above the Activ, drain rows below
BOTTOM    = -6.5                  # cell bottom
PIN_W     = 1.0                   # Metal2 landings of en, vss and vdd
PULL_ROW  = 1.6                   # pull-down's Metal1 rows, widened away from its gate

# The pull-down carries no DC current.  It is held to its peak as it
# discharges C_B when en falls at fast_hot (schematic, 2 pF on vb), though
# that lasts about 3 ns.
PULL_MA   = 1.4


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
layout, top = new_layout("lna_switch")
pen = Drawing(layout, top)
metal, vias, box, label, pcell, pad_stack = pen.metal, pen.vias, pen.box, pen.label, pen.pcell, pen.pad_stack


def device(name, key):
    w, l, ng = SIZE[key]
    return pcell(name, w=um(w), l=um(l), ng=str(ng))


def place(cell, x, y, mirror=False):
    """A device with its Activ's lower left corner at x, y; mirrored puts the
    drain on the left."""
    width = cell.dbbox_per_layer(layout.layer(*ACTIV)).width()
    if mirror:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1.0, 180, True, x + width, y)))
    else:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1.0, 0, False, x, y)))


def rows(cell, x, y, mirror=False):
    """Source and drain rows (x1, x2) of a placed device, left to right."""
    width = cell.dbbox_per_layer(layout.layer(*ACTIV)).width()
    # the PCell draws its pins on the drawing layers too, so shapes repeat
    spans = sorted({(shape.dbox.left, shape.dbox.right) for shape in cell.shapes(layout.layer(8, 0)).each()})
    if mirror:
        spans = [(width - right, width - left) for left, right in reversed(spans)]
    return [(x + left, x + right) for left, right in spans]


def gates(cell, x, mirror=False):
    width = cell.dbbox_per_layer(layout.layer(*ACTIV)).width()
    spans = sorted({(shape.dbox.left, shape.dbox.right) for shape in cell.shapes(layout.layer(*POLY)).each()})
    if mirror:
        spans = [(width - right, width - left) for left, right in reversed(spans)]
    return [(x + left, x + right) for left, right in spans]


def contacts(x1, y1, x2, y2):
    """As many contacts as fit in the box, centred."""
    pitch = CONT_SIZE + CONT_SPACE
    columns = max(1, int((x2 - x1 + CONT_SPACE + 1e-6) // pitch))
    count = max(1, int((y2 - y1 + CONT_SPACE + 1e-6) // pitch))
    x0 = (x1 + x2) / 2 - (columns * pitch - CONT_SPACE) / 2
    y0 = (y1 + y2) / 2 - (count * pitch - CONT_SPACE) / 2
    for i in range(columns):
        for j in range(count):
            box(CONT, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + CONT_SIZE, y0 + j * pitch + CONT_SIZE)
    return columns * count


def tap(x1, y1, x2, y2, psd, skip=0.0):
    """Activ with contacts under Metal1; pSD for a substrate tap.  skip
    keeps the contacts off the first stretch, where another tap's are."""
    box(ACTIV, x1, y1, x2, y2)
    if psd:
        box(PSD, x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    metal(1, x1, y1, x2, y2)
    contacts(x1 + skip + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)


def gate_pad(x1, x2, y1, y2, pad_y):
    """A gate's poly carried from y1 to y2 and a contacted pad at pad_y."""
    box(POLY, x1, y1, x2, y2)
    centre = (x1 + x2) / 2
    px1, px2 = centre - POLY_PAD / 2, centre + POLY_PAD / 2
    box(POLY, px1, pad_y[0], px2, pad_y[1])
    contacts(px1 + 0.07, pad_y[0] + 0.07, px2 - 0.07, pad_y[1] - 0.07)


# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
series   = device("pmos", "series")
pulldown = device("nmos", "pulldown")
inv_p    = device("pmos", "inv_p")
inv_n    = device("nmos", "inv_n")

height = SIZE["series"][0] / SIZE["series"][2]
middle = height / 2
cell_top = max(height + ABOVE, middle + TM2_GAP + 4.0)
pull_h, inv_p_h, inv_n_h = SIZE["pulldown"][0], SIZE["inv_p"][0], SIZE["inv_n"][0]

place(series, ARRAY_X, 0.0)
place(pulldown, NMOS_X, PULL_Y)
place(inv_n, NMOS_X, 0.0)
place(inv_p, INV_P_X, 0.0, mirror=True)

strips = rows(series, ARRAY_X, 0.0)
array_right = ARRAY_X + series.dbbox_per_layer(layout.layer(*ACTIV)).width()
source_rows, drain_rows = strips[0::2], strips[1::2]

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------
# One NWell holds the inverter's PMOS and the array, tied by a column beside
# the inverter and a row along the array's top.
ntap_row = (height + NTAP_ROW[0], height + NTAP_ROW[1])
ntap_top = max(inv_p_h, ntap_row[1])
box(NWELL, NWELL_X, -0.31, array_right + 0.31, ntap_top + 0.31)
tap(NTAP_X[0], 0.0, NTAP_X[1], ntap_top, psd=False)
tap(NTAP_X[1], ntap_row[0], array_right, ntap_row[1], psd=False, skip=0.2)
tap(TAP_X[0], PULL_Y, TAP_X[1], inv_n_h, psd=True)

# ------------------------------------------------------------------------------
# Series array
# ------------------------------------------------------------------------------
# Each row widened on Metal1 for a column of Via1: source rows up to the
# iref plates over the upper half, drain rows down to the vb plates under
# the lower half.
via1_cuts = {"iref": 0, "vb": 0}
row_contacts = sum(1 for _ in series.shapes(layout.layer(*CONT)).each()) // len(strips)
for net, spans, (y1, y2), (low, high) in (
        ("iref", source_rows, (middle + PLATE_GAP, height + ROW_OVER), (0.0, height + ROW_OVER)),
        ("vb", drain_rows, (-ROW_OVER, middle - PLATE_GAP), (-ROW_OVER, height))):
    for x1, x2 in spans:
        centre = (x1 + x2) / 2
        metal(1, centre - STRIP_W / 2, low, centre + STRIP_W / 2, high)
        via1_cuts[net] += vias(1, centre - STRIP_W / 2 + 0.01, y1 + 0.05, centre + STRIP_W / 2 - 0.01, y2 - 0.05)

# every gate carried down to one contacted poly strap under the enb line
gate_spans = gates(series, ARRAY_X)
for x1, x2 in gate_spans:
    box(POLY, x1, ENB_Y[1], x2, -0.18)
box(POLY, gate_spans[0][0], ENB_Y[0], gate_spans[-1][1], ENB_Y[1])
contacts(gate_spans[0][0] + 0.07, ENB_Y[0] + 0.07, gate_spans[-1][1] - 0.07, ENB_Y[1] - 0.07)

# plates: Metal2 to Metal5 over each half, the top metals wider apart
plate_x = (ARRAY_X - 0.2, array_right + 0.2)
iref_cuts = pad_stack((plate_x[0], middle + PLATE_GAP, plate_x[1], cell_top), 2, 5)
vb_cuts   = pad_stack((plate_x[0], BOTTOM, plate_x[1], middle - PLATE_GAP), 2, 5)
metal(6, plate_x[0], middle + TM1_GAP, plate_x[1], cell_top)
metal(6, plate_x[0], BOTTOM, plate_x[1], middle - TM1_GAP)
iref_cuts.update(pad_stack((plate_x[0], middle + TM2_GAP, plate_x[1], cell_top), 6, 7))
vb_cuts.update(pad_stack((plate_x[0], BOTTOM, plate_x[1], middle - TM2_GAP), 6, 7))
iref_cuts[5] = vias(5, plate_x[0] + 0.42, middle + TM1_GAP + 0.42, plate_x[1] - 0.42, cell_top - 0.42)
vb_cuts[5]   = vias(5, plate_x[0] + 0.42, BOTTOM + 0.42, plate_x[1] - 0.42, middle - TM1_GAP - 0.42)
iref_cuts[1], vb_cuts[1] = via1_cuts["iref"], via1_cuts["vb"]
iref_width = (cell_top - middle - PLATE_GAP, cell_top - middle - TM2_GAP)    # Metal2 to Metal5, top metals
vb_width   = (middle - PLATE_GAP - BOTTOM, middle - TM2_GAP - BOTTOM)

# ------------------------------------------------------------------------------
# Pull-down and inverter
# ------------------------------------------------------------------------------
pull_s, pull_d = rows(pulldown, NMOS_X, PULL_Y)
inv_n_s, inv_n_d = rows(inv_n, NMOS_X, 0.0)
inv_p_d, inv_p_s = rows(inv_p, INV_P_X, 0.0, mirror=True)

# the pull-down's rows widened for its discharge current, its drain up to vb
metal(1, pull_s[1] - PULL_ROW, PULL_Y, pull_s[1], PULL_Y + pull_h)
metal(1, pull_d[0], PULL_Y, pull_d[0] + PULL_ROW, PULL_Y + pull_h)
pull_contacts = sum(1 for _ in pulldown.shapes(layout.layer(*CONT)).each()) // 2
pull_cuts = vias(1, pull_d[0] + 0.05, PULL_Y + 0.05, pull_d[0] + PULL_ROW - 0.05, PULL_Y + pull_h - 0.05)
metal(2, pull_d[0], PULL_Y, plate_x[0] + 0.5, ENB_Y[0] - 0.2)

# vss: both NMOS sources to the tap column
metal(1, TAP_X[0], PULL_Y, pull_s[1], PULL_Y + pull_h)
metal(1, TAP_X[0], 0.0, inv_n_s[1], inv_n_h)

# enb: inverter drains, down to the line over the gate strap, on to the
# pull-down's gate
metal(1, inv_n_d[0], 0.5, inv_p_d[1], 1.5)
drop_x = (inv_n_d[1] + 0.3, inv_n_d[1] + 0.7)
metal(1, drop_x[0], ENB_Y[0], drop_x[1], 1.5)
(pull_g,) = gates(pulldown, NMOS_X)
gate_pad(*pull_g, PULL_Y + pull_h, ENB_Y[0] + 0.02, ENB_Y)
metal(1, pull_g[0] - 0.1, ENB_Y[0], gate_spans[-1][1], ENB_Y[1])

# vdd: inverter source to the tap column
metal(1, inv_p_s[0], 0.0, NTAP_X[1], inv_p_h)

# en: both inverter gates up to one line, out to the left edge
(inv_n_g,) = gates(inv_n, NMOS_X)
(inv_p_g,) = gates(inv_p, INV_P_X, mirror=True)
gate_pad(*inv_n_g, inv_n_h, EN_Y[0] + 0.02, EN_Y)
gate_pad(*inv_p_g, inv_p_h, EN_Y[0] + 0.02, EN_Y)
metal(1, 0.0, EN_Y[0], inv_p_g[1] + 0.12, EN_Y[1])

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# iref and vb on TopMetal2 at the top and bottom edges, over the middle of
# their plates; the others on Metal2 landings at the left.
en_pin  = (0.0, EN_Y[0] - 0.05, PIN_W, EN_Y[1] + 0.05)
vss_pin = (0.0, PULL_Y, PIN_W, PULL_Y + 1.5)
vdd_pin = (NTAP_X[0] - 0.2, ntap_top - 1.0, NTAP_X[1], ntap_top)
metal(1, 0.0, vss_pin[1], TAP_X[1], vss_pin[3])
pin_cuts = {}
for name, (x1, y1, x2, y2) in (("en", en_pin), ("vss", vss_pin), ("vdd", vdd_pin)):
    metal(1, x1, y1, x2, y2)
    metal(2, x1, y1, x2, y2)
    pin_cuts[name] = vias(1, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)

plate_centre = sum(plate_x) / 2
label(7, "iref", plate_centre, cell_top - 1.0)
label(7, "vb", plate_centre, BOTTOM + 1.0)
label(2, "en", PIN_W / 2, sum(EN_Y) / 2)
label(2, "vss", PIN_W / 2, sum(vss_pin[1::2]) / 2)
label(2, "vdd", sum(vdd_pin[0::2]) / 2, sum(vdd_pin[1::2]) / 2)


# ------------------------------------------------------------------------------
# Route resistance
# ------------------------------------------------------------------------------
def spread_ohm(level, length, width):
    """A plate fed at the middle of one long edge and drawn off evenly along
    its length: two halves in parallel, each a third of its end-to-end value."""
    return SHEET_OHM[level] * (length / 2) / width / 3 / 2


def side_ohm(cuts, plate_width, rows_count):
    """Label to the contacts of one net's rows, channel excluded.  Each row
    is counted over half the finger, from its column of Via1 to the far
    contacts."""
    stack = sum(CUT_OHM[level] / count for level, count in cuts.items())
    strip = SHEET_OHM[1] * (height / 2) / STRIP_W / rows_count
    contact = CONT_OHM / (row_contacts * rows_count)
    return spread_ohm(7, plate_x[1] - plate_x[0], plate_width) + stack + strip + contact


iref_ohm = side_ohm(iref_cuts, iref_width[1], len(source_rows))
vb_ohm   = side_ohm(vb_cuts, vb_width[1], len(drain_rows))

report = [
    f"{'iref_side':18s} {iref_ohm:7.3f} ohm",
    f"{'vb_side':18s} {vb_ohm:7.3f} ohm",
    f"{'iref_to_vb_route':18s} {iref_ohm + vb_ohm:7.3f} ohm",
]
print("\n".join(report))

# ------------------------------------------------------------------------------
# Current density
# ------------------------------------------------------------------------------
# The series path carries the reference current, each row a fiftieth of it.
row_ma = IREF_MA / len(drain_rows)
density = []
for net, cuts, (low_width, top_width), count in (("iref", iref_cuts, iref_width, len(source_rows)),
                                                  ("vb", vb_cuts, vb_width, len(drain_rows))):
    for level in (7, 6):
        density.append((f"{net}_plate", IREF_MA, ("metal", level), top_width))
    for level in (5, 4, 3, 2):
        density.append((f"{net}_plate", IREF_MA, ("metal", level), low_width))
    for level in (6, 5, 4, 3, 2):
        density.append((f"{net}_cuts", IREF_MA, ("cut", level), cuts[level]))
    density.append((f"{net}_row_via1", row_ma, ("cut", 1), cuts[1] // count))
    density.append((f"{net}_row", row_ma, ("metal", 1), STRIP_W))
    density.append((f"{net}_row_cont", row_ma, ("cut", 0), row_contacts))
density.append(("pulldown_row", PULL_MA, ("metal", 1), PULL_ROW))
density.append(("pulldown_cont", PULL_MA, ("cut", 0), pull_contacts))
density.append(("pulldown_via1", PULL_MA, ("cut", 1), pull_cuts))
density.append(("pulldown_m2", PULL_MA, ("metal", 2), ENB_Y[0] - 0.2 - PULL_Y))
density.append(("vss_pin_via1", PULL_MA, ("cut", 1), pin_cuts["vss"]))
density.append(("vss_pin", PULL_MA, ("metal", 2), PIN_W))

write_outputs(layout, globals().get("output", "build/gds/lna_switch.gds"), report, "lna_switch.py", density=density)
