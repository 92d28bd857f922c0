# ==============================================================================
# lna_core.py : draws the three-stage HBT core
# ==============================================================================
# klayout -zz -r layout/lna_core.py -rd output=build/gds/lna_core.gds, with
# KLAYOUT_PATH at the kit's klayout folder so that the SG13_dev PCells load.

import math
import os
import sys

import numpy
import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (BASE_BAR, BASE_M2, BASE_PAD, COLL_BAR, COLL_M2, COLL_PAD, CUT_OHM, EMITTER, IREF_MA,  # noqa: E402
                     RING_OUT, SHEET_OHM, STACK_Z, STAGE_MA, VIA_SIZE, VIA_SPACE, Drawing, bar_contacts, new_layout,
                     write_outputs)

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# One row in signal order, every port on the top edge (y = 0), the MIM strips
# behind the row.  x is from the column centre, y from the top edge.
PITCH   = 16.0
ROLES   = ["dummy", "replica", "q1", "q2", "q3", "dummy"]
Y_Q     = -5.9                    # emitter centre of every HBT
PAD_Y   = -1.0                    # port centre
PORT_X  = {"b": -4.0, "e": 0.0, "c": 4.0, "vc": 8.0}
E_VIAS  = (-1.0, -2.96, -4.92, -6.88)   # TopVia2 rows of an e port
NECK    = 0.95                    # half width of the TopMetal1 neck to e, one TopVia2 wide
FOOT    = (2.4, -5.9)             # half width and top of the neck's wide foot, below the landings
FENCE   = (0.45, -4.7, -0.3)      # half width, bottom and top of the fence under the neck

CAP_W   = 11.2                    # MIM strips of 1.5 pF, long and narrow; at this
CAP_L   = 89.0                    # width the PCell's plate leaves room for a vc feed
BAND1   = -9.8                    # top of a strip right behind its HBT
BAND1B  = -16.6                   # top of C_B, clear of the replica's straps
BAND2   = BAND1 - CAP_L - 6.4     # top of the second band of strips

RB_X, RB_Y0 = -6.0, -11.98        # R_B body corner: top head level with the straps
RE_X, RE_Y0 = 7.3, -15.0          # R_E turned 90 degrees, e head in the column gap
RC_X        = 7.0                 # R_C body corner, under the collector strip
RC_Y0       = BAND2 - CAP_L - 19.65  # R_C's top head 11.5 um under the second band

VB_RAIL  = (-12.46, -12.06)             # Metal2, R_B feet
VSS_RAIL = (-15.80, -15.50)             # Metal1, ring taps
VCC_RAIL = (RC_Y0 - 4.0, RC_Y0 - 1.0)   # TopMetal2, R_C feet
VDD_RAIL = (VCC_RAIL[0] - 8.0, VCC_RAIL[0] - 5.0)   # TopMetal2, 5 um under the vcc rail
HANDOVER = BAND2 + 3.2                  # vc feeds step down from TopMetal2 to TopMetal1
VC_STRIP = 3.0                          # half width of a vc strip below the ports
PLANE_W  = 11.0                         # vss plane fingers, 5 um apart (TM2.bR) and under the 30 um slit width

# Straps: Metal2 from each pad over a link to a landing of Metal2 to Metal5,
# TopMetal1 over the landing and under the TopMetal2 port.  Every strap metal
# above Metal2 keeps 1 um or more off the emitter's.  x from the column
# centre, y from the top edge.
BASE_LINK = (-2.70, -4.925, -1.33, -3.40)
BASE_LAND = (-4.80, -4.20, -2.60, -0.60)
BASE_TM1  = (-5.05, -4.25, -2.95, -0.05)
COLL_LINK = (1.30, -4.975, 2.70, -3.40)
COLL_LAND = (2.60, -4.20, 4.80, -0.60)
COLL_TM1  = (2.95, -4.25, 5.05, -0.05)
PORT_LOW  = -3.96                 # bottom of a base or collector TopMetal2 port

# Emitter: down the HBT's Metal2 to a farm of cuts below the bars, 1 um off
# the pads, up to the C_E bottom plate on Metal5
FARM = (-2.6, -11.8, 3.1, -7.875)

LINE_PH_PER_UM = 0.4              # 60 ohm line of the match cells

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
layout, top = new_layout("lna_core")
pen = Drawing(layout, top)
metal, vias, stack, pad_stack, label = pen.metal, pen.vias, pen.stack, pen.pad_stack, pen.label
pcell, place, heads = pen.pcell, pen.place, pen.heads


def column_x(index):
    return PITCH / 2 + PITCH * index


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
npn = pen.kit_cell("npn13G2")

rb_cell  = pcell("rppd", w="0.5u", l="9.35u", b="0")
re_cell  = pcell("rsil", w="2u", l="0.5u", b="0")
rc_cell  = pcell("rsil", w="2u", l="15.15u", b="0")   # 2 um wide for six contacts a head at 1.11 mA
cap_cell = pcell("cmim", w=f"{CAP_W}u", l=f"{CAP_L}u")

# the PCell's TopMetal1 plate lies inside its MIM
plate = pya.Region(cap_cell.begin_shapes_rec(layout.layer(126, 0))).bbox().to_dtype(layout.dbu)
TM1_INSET_X, TM1_INSET = plate.left, plate.bottom


# ------------------------------------------------------------------------------
# Transistor column
# ------------------------------------------------------------------------------
def port_strap(x, link, land, top1, port_x):
    """From a pad's Metal2 over the link to the landing, up to TopMetal1 and
    under the TopMetal2 port.  Returns the cut area and count of each level
    above Via1."""
    metal(2, x + link[0], link[1], x + link[2], link[3])
    lx1, ly1, lx2, ly2 = x + land[0], land[1], x + land[2], land[3]
    for level in (2, 3, 4, 5):
        metal(level, lx1, ly1, lx2, ly2)
    tx1, ty1, tx2, ty2 = x + top1[0], top1[1], x + top1[2], top1[3]
    metal(6, tx1, ty1, tx2, ty2)
    px = x + port_x
    metal(7, px - 1.0, PORT_LOW, px + 1.0, 0.0)
    areas = {level: (land[0] + 0.05, land[1] + 0.05, land[2] - 0.05, land[3] - 0.05) for level in (2, 3, 4)}
    areas[5] = (max(land[0] + 0.1, top1[0] + 0.42), max(land[1] + 0.1, top1[1] + 0.42),
                min(land[2] - 0.1, top1[2] - 0.42), min(land[3] - 0.1, top1[3] - 0.42))
    areas[6] = (port_x - 0.45, max(top1[1], PORT_LOW) + 0.5, port_x + 0.45, min(top1[3], 0.0) - 0.5)
    return {level: (area, vias(level, x + area[0], area[1], x + area[2], area[3])) for level, area in areas.items()}


def e_port(x):
    """TopMetal1 neck from C_E up between the base and collector landings, on
    a wide foot below them, and a column of TopVia2 up to the e port."""
    metal(6, x - NECK, BAND1 - 1.0, x + NECK, -0.05)
    metal(6, x - FOOT[0], BAND1 - 1.0, x + FOOT[0], FOOT[1])
    metal(7, x - 1.0, E_VIAS[-1] - 0.95, x + 1.0, 0.0)
    count = sum(vias(6, x - 0.45, y - 0.45, x + 0.45, y + 0.45) for y in E_VIAS)
    # The fence hung from the neck screens the base strap from the collector
    # strap; without it they share 0.17 fF, which the stage's gain multiplies.
    half, low, high = FENCE
    for level in (2, 3, 4, 5):
        metal(level, x - half, low, x + half, high)
    for level in (2, 3, 4):
        vias(level, x - half + 0.05, low + 0.05, x + half - 0.05, high - 0.05)
    vias(5, x - half + 0.1, low + 0.1, x + half - 0.1, high - 0.1)
    return count


def emitter_farm(x):
    """The HBT's Metal2 down to the farm, cuts from Metal2 to Metal5 over it."""
    fx1, fy1, fx2, fy2 = x + FARM[0], FARM[1], x + FARM[2], FARM[3]
    metal(2, x + EMITTER[0], fy2, x + EMITTER[2], Y_Q + EMITTER[3])
    for level in (2, 3, 4, 5):
        metal(level, fx1, fy1, fx2, fy2)
    cuts = {level: vias(level, fx1 + 0.05, fy1 + 0.05, fx2 - 0.05, fy2 - 0.05) for level in (2, 3, 4)}
    return (fx1, fy1, fx2, fy2), cuts


def draw_stage(x, role):
    """One stage or the replica; returns the cuts of the base and collector
    straps of a stage, level by level."""
    cuts = {"b": {1: pen.bar_to_metal2(x, Y_Q, BASE_PAD, BASE_M2)}, "c": {1: pen.bar_to_metal2(x, Y_Q, COLL_PAD, COLL_M2)}}
    cuts["c"].update(port_strap(x, COLL_LINK, COLL_LAND, COLL_TM1, PORT_X["c"]))

    # R_B, top head on the base strap, foot on the vb rail
    place(rb_cell, x + RB_X, RB_Y0)
    foot, head = heads(rb_cell, x + RB_X, RB_Y0)
    vias(1, *head)
    vias(1, *foot)

    # emitter down to the farm; on a stage the farm's Metal5 runs on to the
    # C_E bottom plate
    (fx1, fy1, fx2, fy2), farm_cuts = emitter_farm(x)

    # R_E under the HBT, turned so that its e head sits in the column gap.
    # Both heads are widened to pads for enough cuts, and the replica copies
    # every cut, so that stage and replica see the same emitter resistance.
    place(re_cell, x + RE_X, RE_Y0, 90)
    e_head, ei_head = heads(re_cell, x + RE_X, RE_Y0, 90)
    ei_pad = (ei_head[2] - 1.0, ei_head[1] - 0.07, ei_head[2], ei_head[3] + 0.07)
    e_pad = (e_head[0], e_head[1] - 0.07, e_head[0] + 1.0, e_head[3] + 0.07)
    cuts["ei"] = pad_stack(ei_pad, 1, 5)
    cuts["e"] = pad_stack(e_pad, 1, 5)
    cuts["e"][5] = vias(5, e_pad[0] + 0.1, e_pad[1] + 0.1, e_pad[2] - 0.1, e_pad[3] - 0.1)
    cuts["farm"] = farm_cuts
    metal(6, e_pad[0] - 0.13, e_pad[1], e_pad[2] + 0.13, e_pad[3])
    cuts["e"][6] = e_port(x)

    if role == "replica":
        # the farm's Metal5 on to R_E as a stage's plate runs, as far out as
        # C_B's feed allows; R_E back up to a neck like a stage's e, which the
        # top edge ties to vss
        metal(5, x - CAP_W / 2 - 0.6, ei_pad[1], ei_pad[2], fy2)
        metal(6, x - NECK, e_pad[1], e_pad[2] + 0.13, e_pad[3])
        metal(6, x - NECK, e_pad[1], x + NECK, BAND1 - 1.0)
        # base over to R_B on a bare Metal2 landing, collector on vb
        metal(2, x + BASE_LINK[0], BASE_LINK[1], x + BASE_LINK[2], BASE_LINK[3])
        metal(2, x + BASE_LAND[0], BASE_LAND[1], x + BASE_LAND[2], BASE_LAND[3])
        rb_link(x, head)
        metal(2, x + PORT_X["c"] - 0.3, VB_RAIL[0], x + PORT_X["c"] + 0.3, COLL_LAND[1] + 0.3)
        return cuts

    cuts["b"].update(port_strap(x, BASE_LINK, BASE_LAND, BASE_TM1, PORT_X["b"]))
    rb_link(x, head)
    # R_E e pad bridged to the C_E top plate
    metal(6, x + CAP_W / 2 - TM1_INSET_X - 0.3, e_pad[1], e_pad[2] + 0.13, e_pad[3])
    return cuts


def rb_link(x, head):
    """Metal2 from the R_B head over to the base landing."""
    hx1, hy1, hx2, hy2 = head
    metal(2, hx1 - 0.02, hy1, x + BASE_LAND[0] + 0.3, hy2)


def draw_column(index, role):
    x = column_x(index)
    place(npn, x, Y_Q, 270)
    pen.ring_tap(x, Y_Q, role == "dummy")
    # ring to the vss rail
    metal(1, x + 0.6, VSS_RAIL[0], x + 1.2, Y_Q + RING_OUT[1])
    if role == "dummy":
        pen.dummy(x, Y_Q)
        return None
    return draw_stage(x, role)


# ------------------------------------------------------------------------------
# MIM strips
# ------------------------------------------------------------------------------
# C_E has its top plate on e.  Every bypass strip has its top plate on vss,
# under one TopMetal2 plane, and its bottom plate on the node it bypasses.
def strip(x, band):
    place(cap_cell, x - CAP_W / 2, band - CAP_L)


def plate_to_plane(x, top, bottom):
    """A column of TopVia2 at x, from a bypass strip's top plate up to the plane."""
    vias(6, x - 0.45, bottom + 1.5, x + 0.45, top - 1.1)


def bottom_to_top2(x, y):
    """From a Metal5 bottom plate up to TopMetal2 on a TopMetal1 island."""
    metal(5, x - 1.0, y - 0.95, x + 1.0, y + 0.95)
    vias(5, x - 0.9, y - 0.53, x + 0.9, y + 0.53)
    metal(6, x - 1.05, y - 0.95, x + 1.05, y + 0.95)
    vias(6, x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    metal(7, x - 1.0, y - 1.0, x + 1.0, y + 1.0)


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
stage_cuts = {}
for index, role in enumerate(ROLES):
    cuts = draw_column(index, role)
    if role != "dummy":
        stage_cuts[role] = cuts

x_first, x_last = column_x(0), column_x(len(ROLES) - 1)
x_replica = column_x(ROLES.index("replica"))
stages = [column_x(ROLES.index(name)) for name in ("q1", "q2", "q3")]
right_edge = PITCH * len(ROLES)
band2_bottom = BAND2 - CAP_L

# rails
metal(2, x_replica + RB_X, VB_RAIL[0], stages[-1] + RB_X + 0.5, VB_RAIL[1])
metal(1, 0.0, VSS_RAIL[0], right_edge, VSS_RAIL[1])

# band 1: C_E behind each stage, C_B behind the replica, C_D at the ends
for x in stages:
    strip(x, BAND1)
strip(x_replica, BAND1B)
for x in (x_first, x_last):
    strip(x, BAND1)

# C_B bottom plate up to the vb rail beside the replica's collector feed.
# Metal2 passes under the replica's emitter run, which crosses to R_E on
# Metal5, and steps up onto the plate's edge below R_E.
bx = x_replica + PORT_X["c"]
drop = (bx - 0.5, BAND1B + 0.3, bx + 0.5, BAND1B + 1.3)
metal(2, bx - 0.3, drop[1], bx + 0.3, VB_RAIL[0])
pad_stack(drop, 2, 5)

# vss port over the first dummy, and along the top edge to the replica's
# emitter return
metal(1, x_first - 0.5, Y_Q + RING_OUT[3], x_first + 0.5, PAD_Y)
stack(x_first, PAD_Y, 1, 7)
metal(7, x_first - 1.0, -2.0, x_replica + 1.0, 0.0)

# band 2: C_C behind each stage, C_D at the ends; C_B reaches into it
for x in stages + [x_first, x_last]:
    strip(x, BAND2)

for number, x in enumerate(stages, start=1):
    # vc: down its TopMetal2 strip, onto TopMetal1 between the bands, down the
    # gap to R_C and the C_C bottom plate
    vc = x + PORT_X["vc"]
    metal(7, vc - 1.0, -6.0, vc + 1.0, 0.0)
    metal(7, vc - VC_STRIP, HANDOVER - 1.93, vc + VC_STRIP, -6.0)
    # onto the top end of C_C's bottom plate, between the bands
    island = (x + 0.5, HANDOVER - 1.93, vc + 1.0, HANDOVER + 1.93)
    metal(7, island[0], island[1], vc + VC_STRIP, island[3])
    metal(6, *island)
    island_cuts = {6: vias(6, island[0] + 0.5, island[1] + 0.5, island[2] - 0.5, island[3] - 0.5)}
    metal(5, island[0], BAND2 + 0.6, x + CAP_W / 2 + 0.6, island[3])
    island_cuts[5] = vias(5, island[0] + 0.42, island[1] + 0.42, x + CAP_W / 2 + 0.5, island[3] - 0.42)

    # R_C from the vcc rail to vc, at the strip's foot, both heads widened to pads
    place(rc_cell, x + RC_X, RC_Y0)
    foot, head = heads(rc_cell, x + RC_X, RC_Y0)
    top_pad = (head[0], head[1], head[2], head[1] + 0.8)
    foot_pad = (foot[0], foot[3] - 0.8, foot[2], foot[3])
    rc_cuts = {"head": pad_stack(top_pad, 1, 5), "foot": pad_stack(foot_pad, 1, 5)}
    metal(5, x + 4.0, top_pad[1], top_pad[2], band2_bottom - 0.6)
    fx, fy = (foot_pad[0] + foot_pad[2]) / 2, (foot_pad[1] + foot_pad[3]) / 2
    rc_cuts["foot"][5] = vias(5, foot_pad[0] + 0.1, foot_pad[1] + 0.1, foot_pad[2] - 0.1, foot_pad[3] - 0.1)
    metal(6, min(foot_pad[0] - 0.42, fx - 1.0), fy - 0.95, max(foot_pad[2] + 0.42, fx + 1.0), fy + 0.95)
    rc_cuts["foot"][6] = vias(6, fx - 0.45, fy - 0.45, fx + 0.45, fy + 0.45)
    metal(7, fx - 1.0, fy - 1.0, fx + 1.0, fy + 1.0)
    rc_cuts["head_bar"] = head[2] - head[0] - 0.10
    rc_cuts["strip"] = top_pad[2] - (x + 4.0)

# C_D bottom plates joined down the column and on to the vdd rail
for x in (x_first, x_last):
    y = VDD_RAIL[1] + 0.5
    metal(5, x - 1.0, y, x + 1.0, BAND1 - CAP_L - 0.6)
    bottom_to_top2(x, y)
metal(7, x_first - 2.0, VDD_RAIL[0], x_last + 2.0, VDD_RAIL[1])
metal(7, stages[0] + RC_X - 2.0, VCC_RAIL[0], stages[-1] + RC_X + 3.0, VCC_RAIL[1])

# vss plane: a finger over each column's bypass strips, joined along the top
# of the second band, and up the first two columns to the port
plane_top = HANDOVER - 4.0
plane_bottom = RC_Y0 + 3.0
half = PLANE_W / 2
for index in range(len(ROLES)):
    x = column_x(index)
    metal(7, x - half, plane_bottom, x + half, plane_top)
metal(7, x_first - half, plane_top - 4.0, x_last + half, plane_top)
metal(7, x_first - half, plane_top, x_first + half, -2.0)
metal(7, x_replica - half, plane_top, x_replica + half, min(E_VIAS[-1] - 0.95, PORT_LOW) - 2.0)
# kept 5 um off the vc3 strip along their long parallel run, up to a second
# vss pad over the last dummy
right_finger = stages[-1] + PORT_X["vc"] + VC_STRIP + 5.0
right_middle = (right_finger + x_last + half) / 2
metal(7, right_finger, plane_top, x_last + half, PAD_Y)
metal(7, x_last - 1.0, -2.0, x_last + half, 0.0)
metal(1, x_last - 0.5, Y_Q + RING_OUT[3], x_last + 0.5, PAD_Y)
stack(x_last, PAD_Y, 1, 7)
for x in stages + [x_first, x_last]:
    plate_to_plane(x, min(BAND2, plane_top), band2_bottom)
# The C_D strip behind the last dummy lies half under the right finger, so
# its column runs down the middle of that finger.
plate_to_plane(x_first, BAND1, BAND1 - CAP_L)
plate_to_plane(right_middle, BAND1, BAND1 - CAP_L)
plate_to_plane(x_replica, BAND1B, BAND1B - CAP_L)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
for number, x in enumerate(stages, start=1):
    for name in ("b", "e", "c", "vc"):
        label(7, f"{name}{number}", x + PORT_X[name], PAD_Y)
label(7, "vb", x_replica + PORT_X["c"], PAD_Y)
label(7, "vss", x_first, PAD_Y)
label(7, "vss", x_last, PAD_Y)
label(7, "vdd", x_first, (VDD_RAIL[0] + VDD_RAIL[1]) / 2)
label(7, "vcc", stages[0] + RC_X, (VCC_RAIL[0] + VCC_RAIL[1]) / 2)


# ------------------------------------------------------------------------------
# Distances and inductances of the drawn paths
# ------------------------------------------------------------------------------
# Each series line must be at least as long as the gap it bridges.  Magic
# extracts no inductance, so the drawn paths below are kept in lna_top.
def bar_ph(length, width, thickness):
    """Partial self-inductance of a straight rectangular bar, lengths in um."""
    return 0.2 * length * (math.log(2 * length / (width + thickness)) + 0.5 + 0.2235 * (width + thickness) / length)


def mutual_ph(length, distance):
    """Mutual inductance of two parallel filaments, lengths in um."""
    ratio = length / distance
    return 0.2 * length * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def column_ph(count, spacing):
    """TopVia2 cuts in one column, in parallel, with their mutual inductance."""
    length = STACK_Z["TopMetal2"] - STACK_Z["TopMetal1"]
    pairs = [mutual_ph(length, spacing * (j - i)) for i in range(count) for j in range(count) if i < j]
    return (count * bar_ph(length, 0.9, 0.9) + 2 * sum(pairs)) / count ** 2


def parallel_ph(first, second):
    """Mutual inductance of two parallel bars along y, each (start, end, x, z,
    width, thickness) in um, taken as filaments; bars in line are kept apart
    by the mean distance within their section."""
    (a1, a2), (b1, b2) = sorted(first[:2]), sorted(second[:2])
    distance = max(math.hypot(first[2] - second[2], first[3] - second[3]),
                   0.2235 * (first[4] + first[5] + second[4] + second[5]) / 2)

    def term(u):
        return u * math.asinh(u / distance) - math.hypot(u, distance)

    return 0.1 * (term(a2 - b1) - term(a2 - b2) - term(a1 - b1) + term(a1 - b2))


def path_ph(bars):
    """Partial inductance of bars in series along y, each (start, end, x, z,
    width, thickness), with the mutual inductance of every pair; the current
    runs from start to end in each."""
    total = sum(bar_ph(abs(b[1] - b[0]), b[4], b[5]) for b in bars)
    for i, first in enumerate(bars):
        for second in bars[i + 1:]:
            sign = 1 if (first[1] - first[0]) * (second[1] - second[0]) > 0 else -1
            total += 2 * sign * parallel_ph(first, second)
    return total


def emitter_ground_ph():
    """Emitter contact down the HBT's Metal2, up the farm and on to the C_E
    plate, back up the TopMetal1 neck and the port's TopVia2."""
    width = EMITTER[2] - EMITTER[0]
    contact = bar_ph(STACK_Z["Metal2"] - STACK_Z["Metal1"], width - 0.1, EMITTER[3] - EMITTER[1] - 0.1)
    farm = bar_ph(STACK_Z["Metal5"] - STACK_Z["Metal2"], FARM[2] - FARM[0], FARM[3] - FARM[1])
    plate_top = BAND1 - TM1_INSET
    port = sum(E_VIAS) / len(E_VIAS)
    bars = [(Y_Q, FARM[3], 0.0, STACK_Z["Metal2"], width, 0.49),
            (FARM[3], BAND1 + 0.6, (FARM[0] + FARM[2]) / 2, STACK_Z["Metal5"], FARM[2] - FARM[0], 0.49)]
    half, top = FOOT
    bars += [(plate_top, top, 0.0, STACK_Z["TopMetal1"], 2 * half, 2.0),
             (top, port, 0.0, STACK_Z["TopMetal1"], 2 * NECK, 2.0)]
    if PAD_Y - port > 0.1:
        bars.append((port, PAD_Y, 0.0, STACK_Z["TopMetal2"], 2.0, 3.0))
    return contact + farm + path_ph(bars) + column_ph(len(E_VIAS), E_VIAS[0] - E_VIAS[1])


def spread_ohm(level, shapes, source, sink, step=0.05):
    """Resistance of one metal level between two via arrays, every cut of each
    carrying an equal share of the current, from Poisson's equation on a grid
    over the level's shapes."""
    x0, y0 = min(b[0] for b in shapes), min(b[1] for b in shapes)
    x1, y1 = max(b[2] for b in shapes), max(b[3] for b in shapes)
    xs = x0 + (numpy.arange(round((x1 - x0) / step)) + 0.5) * step
    ys = y0 + (numpy.arange(round((y1 - y0) / step)) + 0.5) * step

    def inside(b):
        return numpy.outer((ys > b[1]) & (ys < b[3]), (xs > b[0]) & (xs < b[2]))

    metal = numpy.any([inside(b) for b in shapes], axis=0)
    into, out = inside(source) & metal, inside(sink) & metal
    feed = into / into.sum() - out / out.sum()
    if not feed.any():
        return 0.0
    pairs = [(numpy.s_[1:, :], numpy.s_[:-1, :]), (numpy.s_[:, 1:], numpy.s_[:, :-1])]
    edges = [metal[a] & metal[b] for a, b in pairs]

    def laplace(v):
        out = numpy.zeros_like(v)
        for (a, b), edge in zip(pairs, edges):
            out[a] += edge * (v[a] - v[b])
            out[b] += edge * (v[b] - v[a])
        return out

    # conjugate gradients; the feed sums to zero, so the potential is found
    # up to a constant that the answer does not depend on
    v = numpy.zeros_like(feed)
    r = feed.copy()
    d, rr = r.copy(), (r * r).sum()
    for _ in range(20 * max(v.shape)):
        ad = laplace(d)
        alpha = rr / (d * ad).sum()
        v += alpha * d
        r -= alpha * ad
        rr, previous = (r * r).sum(), rr
        if rr < 1e-24:
            break
        d = r + rr / previous * d
    return SHEET_OHM[level] * (v * feed).sum()


def centre(area):
    return (area[0] + area[2]) / 2, (area[1] + area[3]) / 2


def strap_metal(bar, pad, pad_m2, link, land, top1, port_x):
    """The bar and the shapes of each metal level that carries a strap between
    two arrays of cuts."""
    bar, pad, pad_m2 = ((b[0], Y_Q + b[1], b[2], Y_Q + b[3]) for b in (bar, pad, pad_m2))
    return bar, {1: [pad], 2: [pad_m2, link, land], 5: [land], 6: [top1],
                 7: [(port_x - 1.0, PORT_LOW, port_x + 1.0, 0.0)]}


def port_strap_ohm(bar, pad, pad_m2, link, land, top1, port_x, cuts):
    """Metal1 from the bar to its cuts, cuts level by level and the metal
    between the arrays, up to the port at the top edge; Magic leaves them out."""
    ohms = sum(CUT_OHM[level] / count for level, (_, count) in cuts.items())
    bar, shapes = strap_metal(bar, pad, pad_m2, link, land, top1, port_x)
    edge = (port_x - 1.0, -0.05, port_x + 1.0, 0.0)
    for level, source, sink in ((1, bar, cuts[1][0]), (2, cuts[1][0], cuts[2][0]), (5, cuts[4][0], cuts[5][0]),
                                (6, cuts[5][0], cuts[6][0]), (7, cuts[6][0], edge)):
        ohms += spread_ohm(level, shapes[level], source, sink)
    return ohms


def port_strap_ph(bar, pad, pad_m2, link, land, top1, port_x, cuts):
    """Bar contact, over the link on Metal2, up the landing to TopMetal1, along
    it to the TopVia2 column and on to the port centre."""
    (ax, ay), (bx, by) = centre(cuts[1][0]), centre(cuts[2][0])
    _, tv1_y = centre(cuts[5][0])
    _, tv2_y = centre(cuts[6][0])
    parts = [bar_ph(STACK_Z["Metal2"] - STACK_Z["Metal1"], pad_m2[2] - pad_m2[0], pad_m2[3] - pad_m2[1]),
             bar_ph(STACK_Z["TopMetal1"] - STACK_Z["Metal2"], land[2] - land[0], land[3] - land[1]),
             column_ph(cuts[6][1], VIA_SIZE[6] + VIA_SPACE[6])]
    for length, width, thickness in ((abs(bx - ax), link[3] - link[1], 0.49), (abs(by - ay), link[2] - link[0], 0.49),
                                     (abs(tv2_y - tv1_y), top1[2] - top1[0], 2.0), (PAD_Y - tv2_y, 2.0, 3.0)):
        if length > 0.1:
            parts.append(bar_ph(length, width, thickness))
    return sum(parts)


def vc_loop_ph(vc):
    """A vc strip down to C_C, returned up the nearest finger of the vss plane."""
    length = -HANDOVER
    fingers = [x_first, x_replica, right_middle]
    distance = min(abs(vc - finger) for finger in fingers)
    strip = bar_ph(length, 2 * VC_STRIP, 3.0)
    finger = bar_ph(length, PLANE_W, 3.0)
    return strip + finger - 2 * mutual_ph(length, distance)


distances = {
    "rfin_edge_to_b1": stages[0] + PORT_X["b"],
    "c1_to_b2": stages[1] + PORT_X["b"] - stages[0] - PORT_X["c"],
    "c2_to_b3": stages[2] + PORT_X["b"] - stages[1] - PORT_X["c"],
    "c3_to_rfout_edge": right_edge - stages[2] - PORT_X["c"],
}
report = [f"{name:18s} {length:7.2f} um {length * LINE_PH_PER_UM:6.2f} pH" for name, length in distances.items()]
report.append(f"{'emitter_ground':18s} {emitter_ground_ph():6.2f} pH")
for number, x in enumerate(stages, start=1):
    report.append(f"{f'vc{number}_loop':18s} {vc_loop_ph(x + PORT_X['vc']):6.2f} pH")
straps = {"base_strap": (BASE_BAR, BASE_PAD, BASE_M2, BASE_LINK, BASE_LAND, BASE_TM1, PORT_X["b"], stage_cuts["q1"]["b"]),
          "collector_strap": (COLL_BAR, COLL_PAD, COLL_M2, COLL_LINK, COLL_LAND, COLL_TM1, PORT_X["c"],
                              stage_cuts["q1"]["c"])}
for name, strap in straps.items():
    report.append(f"{name:18s} {port_strap_ph(*strap):6.2f} pH")
for name, strap in straps.items():
    report.append(f"{name:18s} {port_strap_ohm(*strap):6.2f} ohm")
print("\n".join(report))


# ------------------------------------------------------------------------------
# Current density
# ------------------------------------------------------------------------------
# Every stage is drawn alike, so q1 stands for all three.  The HBT's own bars
# and contacts are the kit cell's and are not listed.  The vb rail carries
# only the four base currents, bounded here with a beta of 100.
def strap_paths(name, current, cuts):
    paths = [(name, current, ("cut", level), cuts[level][1]) for level in (1, 2, 3, 4, 5, 6)]
    return paths + [(name, current, ("metal", 2), COLL_LINK[2] - COLL_LINK[0]), (name, current, ("metal", 7), 2.0)]


def emitter_paths(name, current, cuts):
    paths = [(name, current, ("metal", 2), EMITTER[2] - EMITTER[0])]
    paths += [(name, current, ("cut", level), cuts["farm"][level]) for level in (2, 3, 4)]
    paths += [(name + " R_E ei", current, ("cut", level), cuts["ei"][level]) for level in (4, 3, 2, 1)]
    paths += [(name + " R_E", current, ("cut", 0), bar_contacts(2.0 - 0.14))]
    paths += [(name + " R_E e", current, ("cut", level), cuts["e"][level]) for level in (1, 2, 3, 4, 5, 6)]
    return paths


density = [("vcc rail", 3 * STAGE_MA, ("metal", 7), VCC_RAIL[1] - VCC_RAIL[0])]
density += [("R_C foot", STAGE_MA, ("cut", level), rc_cuts["foot"][level]) for level in (6, 5, 4, 3, 2, 1)]
density += [("R_C heads", STAGE_MA, ("cut", 0), bar_contacts(rc_cuts["head_bar"]))]
density += [("R_C head", STAGE_MA, ("cut", level), rc_cuts["head"][level]) for level in (1, 2, 3, 4)]
density += [("vc plate feed", STAGE_MA, ("metal", 5), rc_cuts["strip"])]
density += [("vc island", STAGE_MA, ("cut", level), island_cuts[level]) for level in (5, 6)]
density += [("vc strip", STAGE_MA, ("metal", 7), 2.0)]
density += strap_paths("collector strap", STAGE_MA, stage_cuts["q1"]["c"])
density += emitter_paths("emitter", STAGE_MA, stage_cuts["q1"])
density += strap_paths("vb port", IREF_MA, stage_cuts["replica"]["c"])
density += emitter_paths("replica emitter", IREF_MA, stage_cuts["replica"])
density += [("vb rail", 4 * STAGE_MA / 100, ("metal", 2), VB_RAIL[1] - VB_RAIL[0])]

write_outputs(layout, globals().get("output", "build/gds/lna_core.gds"), report, "lna_core.py", density)
