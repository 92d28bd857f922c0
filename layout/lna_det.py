# ==============================================================================
# lna_det.py : draws the square-law detector pair
# ==============================================================================
# klayout -zz -r layout/lna_det.py -rd output=build/gds/lna_det.gds, with
# KLAYOUT_PATH at the kit's klayout folder so that the SG13_dev PCells load.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (BASE_BAR, BASE_M2, BASE_PAD, COLL_M2, COLL_PAD, CUT_OHM, EMITTER, METALS,  # noqa: E402
                     IREF_MA, PDK_ROOT, RING_OUT, Drawing, bar_contacts, new_layout, um, write_outputs)
from wiring import read_stack, wiring_ff  # noqa: E402

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# w and l in um, as in cells/lna_det.spice
SIZE = {
    "R_T":  (1.0, 15.0),      # rsil, R_T and its two copies
    "R_L":  (2.0, 77.0),      # rppd, both loads
    "C_L":  (18.0, 18.0),     # cmim, both video caps
    "C_BD": (18.0, 18.0),     # cmim
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# x from the input edge, y from the top edge.  One row of HBTs along the top.
# Under Q_S the R_T trio, with C_BD right under its feet and the C_L pair
# under C_BD; under the right dummy the R_L pair between the video lines.
ROLES   = ["dummy", "signal", "replica", "dark", "dummy"]
PITCH   = RING_OUT[2] - RING_OUT[0] + 0.21     # rings at the least Activ space
X_FIRST = 3.33                    # first dummy, its pSD on the edge
Y_Q     = -3.5                    # emitter centre of every HBT
RING_Y  = (Y_Q + RING_OUT[1], Y_Q + RING_OUT[1] + 0.5)     # Metal1 ring taps, one vss strip

VID_D_JOG = (-5.2, -4.7)          # Metal3, Q_D collector over to the vid_d line
VID_S_JOG = (-6.0, -5.5)          # Metal3, Q_S collector over to the vid_s line
TRACK_A   = (-7.25, -6.95)        # Metal2, replica base over to its R_T copy
TRACK_B   = (-7.85, -7.55)        # Metal2, dark base over to its R_T copy
PAD_TOP   = TRACK_B[1]            # top of every resistor's upper pad
PAD       = 1.2                   # resistor heads widened to pads, six Via1 on R_T
RT_GAP    = 1.0                   # R_T bodies apart, to keep the input off the copies
RL_GAP    = 0.83                  # R_L bodies, EXTBlock and SalBlock 0.43 apart
VID_S_X   = (27.9, 28.5)          # Metal3 vid_s line, left of the R_L pair
VID_W     = 0.6                   # width of the vid_d line, right of the pair
PORT_Y    = {"vid_s": -12.0, "vid_d": -17.0}    # their stacks, apart in y for a narrow R_L pair

VBD_FIELD = 1.2                   # cuts from the R_T feet's Metal2 to the C_BD plate
MIM_GAP   = 3.0                   # between the MIMs, room for a video tab
VSS_AT    = (X_FIRST, -14.0)      # vss stack, its TopMetal2 8 um off the input line
VSS_FINGER = (1.0, 9.0)           # TopMetal2 down over every top plate

# Narrowest input stack: one TopVia2 sets TopMetal1 at 1.9 um and TopMetal2
# at its 2 um minimum, and one TopVia1 fits that landing.  The lower levels
# fill the base pad, which is no wider, because a single cut there adds
# 9 ohm a level to the base.
IN_TM1 = 0.95                     # half width of the TopMetal1 landing
IN_TM2 = 1.0                      # half width of the TopMetal2 line

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
layout, top = new_layout("lna_det")
pen = Drawing(layout, top)
metal, vias, stack, pad_stack, label = pen.metal, pen.vias, pen.stack, pen.pad_stack, pen.label
pcell, place, heads = pen.pcell, pen.place, pen.heads

IN_SHAPES = {}                    # level: boxes of the input net, for its capacitance


def in_metal(level, x1, y1, x2, y2):
    metal(level, x1, y1, x2, y2)
    IN_SHAPES.setdefault(level, []).append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def column_x(index):
    return X_FIRST + PITCH * index


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
npn = pen.kit_cell("npn13G2")
rt_cell  = pcell("rsil", w=um(SIZE["R_T"][0]), l=um(SIZE["R_T"][1]), b="0")
rl_cell  = pcell("rppd", w=um(SIZE["R_L"][0]), l=um(SIZE["R_L"][1]), b="0")
cl_cell  = pcell("cmim", w=um(SIZE["C_L"][0]), l=um(SIZE["C_L"][1]))
cbd_cell = pcell("cmim", w=um(SIZE["C_BD"][0]), l=um(SIZE["C_BD"][1]))


def top_plate(cell, left, bottom):
    """The PCell's TopMetal1 plate, placed with its MIM's corner at left, bottom."""
    plate = pya.Region(cell.begin_shapes_rec(layout.layer(*METALS[6]))).bbox().to_dtype(layout.dbu)
    return left + plate.left, bottom + plate.bottom, left + plate.right, bottom + plate.top


# ------------------------------------------------------------------------------
# Row of HBTs
# ------------------------------------------------------------------------------
hbt_x = {role: column_x(index) for index, role in enumerate(ROLES) if role != "dummy"}
for index, role in enumerate(ROLES):
    place(npn, column_x(index), Y_Q, 270)
    pen.ring_tap(column_x(index), Y_Q, role == "dummy")
    if role == "dummy":
        pen.dummy(column_x(index), Y_Q)
row_right = column_x(len(ROLES) - 1) + RING_OUT[2]
metal(1, column_x(0) + RING_OUT[0], RING_Y[0], row_right, RING_Y[1])

base_cuts = {}
for role, xc in hbt_x.items():
    base_cuts[role] = pen.bar_to_metal2(xc, Y_Q, BASE_PAD, BASE_M2)
    pen.bar_to_metal2(xc, Y_Q, COLL_PAD, COLL_M2)
    # emitter straight down to the vss strip
    metal(2, xc + EMITTER[0], RING_Y[0], xc + EMITTER[2], Y_Q + EMITTER[1])
    vias(1, xc + EMITTER[0] + 0.05, RING_Y[0] + 0.05, xc + EMITTER[2] - 0.05, RING_Y[1] - 0.05)

# collectors: vid_s and vid_d up to Metal3, vbd on to Metal4
coll = {role: (hbt_x[role] + COLL_M2[0], Y_Q + COLL_M2[1], hbt_x[role] + COLL_M2[2], Y_Q + COLL_M2[3]) for role in hbt_x}
for role, high in (("signal", 3), ("replica", 4), ("dark", 3)):
    pad_stack(coll[role], 2, high)

# ------------------------------------------------------------------------------
# Input: base of Q_S up to TopMetal2 and along it to the edge
# ------------------------------------------------------------------------------
bx1, by1, bx2, by2 = hbt_x["signal"] + BASE_M2[0], Y_Q + BASE_M2[1], hbt_x["signal"] + BASE_M2[2], Y_Q + BASE_M2[3]
bx = (bx1 + bx2) / 2
in_metal(1, hbt_x["signal"] + BASE_PAD[0], Y_Q + BASE_PAD[1], hbt_x["signal"] + BASE_PAD[2], Y_Q + BASE_PAD[3])
in_metal(2, bx1, by1, bx2, by2)
in_cuts = {1: base_cuts["signal"][1]}
for level in (2, 3, 4):
    in_metal(level + 1, bx1, by1, bx2, by2)
    in_cuts[level] = vias(level, bx1 + 0.05, by1 + 0.05, bx2 - 0.05, by2 - 0.05)
in_cuts[5] = vias(5, bx - 0.21, Y_Q - 0.21, bx + 0.21, Y_Q + 0.21)
in_metal(6, bx - IN_TM1, Y_Q - IN_TM1, bx + IN_TM1, Y_Q + IN_TM1)
in_cuts[6] = vias(6, bx - 0.45, Y_Q - 0.45, bx + 0.45, Y_Q + 0.45)
in_metal(7, 0.0, Y_Q - IN_TM2, bx + 0.95, Y_Q + IN_TM2)


# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
def upper_pad(head):
    return (head[0], head[1], head[2], head[1] + PAD)


def lower_pad(head):
    return (head[0], head[3] - PAD, head[2], head[3])


# R_T, its replica copy and its dark copy side by side, R_T under the base of Q_S
rt_w, rt_l = SIZE["R_T"]
rt_top = PAD_TOP - PAD - 0.07     # body top; the head's Metal1 starts 0.07 above it
rt_pads = {}
for index, role in enumerate(("signal", "replica", "dark")):
    left = bx - rt_w / 2 + index * (rt_w + RT_GAP)
    place(rt_cell, left, rt_top - rt_l)
    foot, head = heads(rt_cell, left, rt_top - rt_l)
    rt_pads[role] = (upper_pad(head), lower_pad(foot))
    pad_stack(rt_pads[role][1], 1, 2)
    if role != "signal":
        pad_stack(rt_pads[role][0], 1, 2)
x1, y1, x2, y2 = rt_pads["signal"][0]
in_metal(1, x1, y1, x2, y2)
in_metal(2, x1, y1, x2, y2)
vias(1, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)

# base of Q_S straight down to R_T
in_metal(2, bx1, y2, bx2, by1)

# replica and dark bases over their tracks to their copies
for role, track in (("replica", TRACK_A), ("dark", TRACK_B)):
    px1, _, px2, py2 = rt_pads[role][0]
    metal(2, hbt_x[role] + BASE_M2[0], track[0], hbt_x[role] + BASE_M2[2], Y_Q + BASE_M2[1])
    metal(2, px1, track[0], hbt_x[role] + BASE_M2[2], track[1])
    if track[1] > py2:
        metal(2, px1, py2, px2, track[1])

# R_L pair under the right dummy, between the video lines
rl_w, rl_l = SIZE["R_L"]
rl_top = PAD_TOP - PAD - 0.13
rl_pads = {}
rl_x = VID_S_X[1] + 0.5
for index, role in enumerate(("signal", "dark")):
    left = rl_x + index * (rl_w + RL_GAP)
    place(rl_cell, left, rl_top - rl_l)
    foot, head = heads(rl_cell, left, rl_top - rl_l)
    rl_pads[role] = (upper_pad(head), lower_pad(foot))
    rl_cuts = {"head": pad_stack(rl_pads[role][0], 1, 3), "foot": pad_stack(rl_pads[role][1], 1, 2)}
vid_d_x = (rl_x + 2 * rl_w + RL_GAP + 0.5, rl_x + 2 * rl_w + RL_GAP + 0.5 + VID_W)

# ------------------------------------------------------------------------------
# vbd: R_T feet, replica collector and C_BD's bottom plate
# ------------------------------------------------------------------------------
fx1, fy1, _, fy2 = rt_pads["signal"][1]
rx1, _, rx2, ry2 = coll["replica"]
metal(2, fx1, fy1, rx2, fy2)
field = (fx1, fy1 - VBD_FIELD, rx2, fy1)
metal(4, rx1, field[1], rx2, ry2)
pad_stack(field, 2, 5)

cbd_w, cbd_l = SIZE["C_BD"]
cbd_top = field[1] - 0.6          # MIM top; its plate's Metal5 margin meets the field
cbd_left = 0.6
place(cbd_cell, cbd_left, cbd_top - cbd_l)
if cbd_left + max(cbd_w, SIZE["C_L"][0]) + 0.6 + 0.3 > VID_S_X[0]:
    raise RuntimeError("lna_det.py: the MIMs run into the vid_s line; move the video lines and the R_L pair")

# ------------------------------------------------------------------------------
# Video lines, loads and C_L
# ------------------------------------------------------------------------------
cl_w, cl_l = SIZE["C_L"]
cl_top = {"signal": cbd_top - cbd_l - MIM_GAP}
cl_top["dark"] = cl_top["signal"] - cl_l - MIM_GAP
cl_left = 0.6
for role in cl_top:
    place(cl_cell, cl_left, cl_top[role] - cl_l)
tab_x = (cl_left + cl_w / 2 - 1.0, cl_left + cl_w / 2 + 1.0)
tab_y = {role: (top_y + 0.6, top_y + 1.8) for role, top_y in cl_top.items()}   # Metal5 tabs up from the plates

# vid_s under the vid_d jog, each down its line beside the loads and
# across to its tab
lines = {"signal": (VID_S_JOG, VID_S_X), "dark": (VID_D_JOG, vid_d_x)}
for role, (jog, line) in lines.items():
    cx1, cy1, cx2, _ = coll[role]
    ty1, ty2 = tab_y[role]
    metal(3, cx1, jog[0], cx2, cy1)
    metal(3, min(cx1, line[0]), jog[0], max(cx2, line[1]), jog[1])
    metal(3, line[0], ty1, line[1], jog[1])
    metal(3, tab_x[0], ty1, line[1], ty2)
    pad_stack((tab_x[0], ty1, tab_x[1], ty2), 3, 5)

# loads: heads to the lines, feet to vdd
ux1, uy1, ux2, uy2 = rl_pads["signal"][0]
metal(3, VID_S_X[0], uy2 - 0.5, ux2, uy2)
ux1, uy1, ux2, uy2 = rl_pads["dark"][0]
metal(3, ux1, uy2 - 0.5, vid_d_x[1], uy2)
lx1, ly1, _, ly2 = rl_pads["signal"][1]
vdd_at = (vid_d_x[1] + 1.7, (ly1 + ly2) / 2)
metal(2, lx1, ly1, vdd_at[0], ly2)
stack(*vdd_at, 2, 7)

for role, line in (("vid_s", VID_S_X), ("vid_d", vid_d_x)):
    stack(sum(line) / 2, PORT_Y[role], 3, 7)

# ------------------------------------------------------------------------------
# vss: ring strip to its stack, TopMetal2 over every top plate
# ------------------------------------------------------------------------------
vx, vy = VSS_AT
metal(1, vx - 0.5, vy, vx + 0.5, RING_Y[0])
stack(vx, vy, 1, 7)
plates = [top_plate(cbd_cell, cbd_left, cbd_top - cbd_l)] + [top_plate(cl_cell, cl_left, y - cl_l) for y in cl_top.values()]
# down to the lowest plate's edge, so that its last row of cuts lies 0.5 um
# inside the finger too (TV2.d)
metal(7, VSS_FINGER[0], min(plate[1] for plate in plates), VSS_FINGER[1], vy + 1.0)
for px1, py1, px2, py2 in plates:
    vias(6, max(px1, VSS_FINGER[0]) + 0.5, py1 + 0.5, min(px2, VSS_FINGER[1]) - 0.5, py2 - 0.5)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# vbd is labelled on Metal2 where the R_T feet meet C_BD.  Extraction
# measures every wire's resistance from the label, and a label at a far port
# put 25 ohm between R_T and C_BD.
label(7, "in", 1.0, Y_Q)
label(7, "vss", vx, vy)
label(7, "vdd", *vdd_at)
label(7, "vid_s", sum(VID_S_X) / 2, PORT_Y["vid_s"])
label(7, "vid_d", sum(vid_d_x) / 2, PORT_Y["vid_d"])
label(2, "vbd", bx, (fy1 + fy2) / 2)


# ------------------------------------------------------------------------------
# Input distance, capacitance and stack
# ------------------------------------------------------------------------------
ITF = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"

report = [
    f"{'in_edge_to_base':18s} {hbt_x['signal'] + (BASE_BAR[0] + BASE_BAR[2]) / 2:7.2f} um",
    f"{'in_wiring':18s} {wiring_ff(top, IN_SHAPES, read_stack(ITF)):7.2f} fF",
    f"{'in_stack':18s} {sum(CUT_OHM[level] / count for level, count in in_cuts.items()):7.2f} ohm",
]
print("\n".join(report))

# ------------------------------------------------------------------------------
# Current density
# ------------------------------------------------------------------------------
# Each detector copies iref_det, 50 uA x 358.15 K / 300.15 K at fast_hot, and
# is taken at three sigma of a 14 % mismatch.  vbd and R_T carry only base
# currents.
DET_MA = 0.05 * IREF_MA / 0.7 * 1.42
rl_heads = bar_contacts(rl_w - 0.14)
density = [
    ("R_L body", DET_MA, ("body", "rppd"), rl_w),
    ("R_L heads", DET_MA, ("cut", 0), rl_heads),
    *[("R_L head", DET_MA, ("cut", level), rl_cuts["head"][level]) for level in (1, 2)],
    *[("R_L foot", DET_MA, ("cut", level), rl_cuts["foot"][level]) for level in (1,)],
    ("vdd feed", 2 * DET_MA, ("metal", 2), ly2 - ly1),
    ("vid_s line", DET_MA, ("metal", 3), VID_S_X[1] - VID_S_X[0]),
    ("vid_d line", DET_MA, ("metal", 3), VID_W),
    ("collector jogs", DET_MA, ("metal", 3), VID_S_JOG[1] - VID_S_JOG[0]),
    ("vbd replica", DET_MA, ("metal", 4), rx2 - rx1),
]

write_outputs(layout, globals().get("output", "build/gds/lna_det.gds"), report, "lna_det.py", density)
