# ==============================================================================
# lna_feed.py : draws the collector feed regulator
# ==============================================================================
# klayout -zz -r layout/lna_feed.py -rd output=build/gds/lna_feed.gds, with
# KLAYOUT_PATH at the kit's klayout folder so that the SG13_dev PCells load.

import os
import sys
from statistics import median

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (CONT, CUT_NAMES, METAL_NAMES, STAGE_MA, VIAS, Drawing, new_layout, snap, um,  # noqa: E402
                     write_outputs)

ACTIV = (1, 0)
POLY  = (5, 0)
NWELL = (31, 0)

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# finger width and length in um (and finger count), as in cells/lna_feed.spice
INVERTER_P = (1.0, 0.13)          # xmpi
INVERTER_N = (0.5, 0.13)          # xmni
BIAS_EN    = (2.0, 0.13)          # xmbs
PULL_DOWN  = (0.5, 0.13)          # xmbd, xmfd
PULL_O1    = (1.0, 0.13)          # xmpd
FOLLOW_EN  = (2.0, 0.13)          # xmfe
SINK       = (2.0, 2.0)           # xmb, xmsr, xmsf, the two halves of xmt, their dummies
FINGER     = (5.0, 1.0)           # xmfr, xmff, xm1 to xm4, their dummies
PASS       = (10.0, 0.13, 30)     # xmp
RHIGH      = (0.5, 20.0)          # xrb
MILLER     = (20.0, 20.0)         # xcm

# ------------------------------------------------------------------------------
# Currents at fast_hot
# ------------------------------------------------------------------------------
# The pass device carries the three stages at three sigma.  The regulator's
# own branches read 18, 18 and 61 uA on the schematic (feed_alone at
# fast_hot) and are held here with margin for mismatch.
PASS_MA     = 3 * STAGE_MA
BIAS_MA     = 0.025
FOLLOWER_MA = 0.025
TAIL_MA     = 0.080
OWN_MA      = BIAS_MA + 2 * FOLLOWER_MA + TAIL_MA

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows of devices run left to right, each with a channel of Metal3 tracks
# above it, one track a net.  Metal2 rises from every source, drain and gate
# bar to its track, and one Metal4 riser a net joins its tracks.  The pass
# device stands right of the rows between its vdd strap (below) and vcc
# strap (above), with the Miller capacitor over the vcc strap.
PITCH     = 0.5                   # tracks and risers
LINE      = 0.26                  # Metal2 to Metal4 lines
GAP       = 1.0                   # between devices in a row
GAP_LEFT  = 1.4                   # before a device gated from below
ROW_SPACE = 1.4                   # from a channel's last track to the next row
ROW_X     = 0.0                   # left edge of the rows
PASS_GAP  = 4.5                   # from the rows to the pass device
STRAP     = 2.4                   # width of the pass device's straps
STRAP_GAP = 1.0                   # pass device's Activ to each strap
TIE_GAP   = 0.6                   # pass device's Activ to its well tie
BRIDGE    = 1.2                   # Metal5 from the vcc strap into the MIM's bottom plate
O1_STACK  = 2.5                   # o1 via stack, left of the pass device

PINS = ["en", "vb", "vs", "vss"]  # on their risers; vdd and vcc on the straps

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
layout, top = new_layout("lna_feed")
pen = Drawing(layout, top)
box, metal, vias, stack, label, place = pen.box, pen.metal, pen.vias, pen.stack, pen.label, pen.place
CELLS = {}


def pcell(name, **params):
    key = (name,) + tuple(sorted(params.items()))
    if key not in CELLS:
        CELLS[key] = pen.pcell(name, **params)
    return CELLS[key]


def cut(level, x, y):
    box(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Device:
    """A kit MOS with its gate bars.  columns names the net of every source
    or drain, gates the net of every finger, left to right."""

    def __init__(self, kind, size, columns, gates, below=False):
        self.kind, self.columns, self.gates = kind, columns, gates
        self.finger, self.length = size
        self.count = len(gates)
        self.pitch = self.length + 0.38
        self.width = 0.3 + self.count * self.pitch
        nets = list(dict.fromkeys(gates))
        self.sides = {net: -1 if below else side for net, side in zip(nets, (1, -1))}
        self.gated_below = -1 in self.sides.values()

    def draw(self, x, y, taps):
        place(pcell(self.kind, w=um(self.finger * self.count), l=um(self.length), ng=str(self.count)), x, y)
        self.x, self.y, self.top = x, y, y + self.finger
        for k, net in enumerate(self.columns):
            column = x + 0.15 + k * self.pitch
            metal(1, column - 0.13, self.top - 0.395, column + 0.13, self.top - 0.105)
            cut(1, column, self.top - 0.25)
            taps.append((net, column, self.top - 0.25))
        for net, side in self.sides.items():
            taps.append((net,) + self.gate_bar(net, side))

    def gate_bar(self, net, side):
        """Poly bar over the fingers of one gate net, with its contacts, its
        Metal1 and a Via1 beyond the device: above and right for the first
        net, below and left for the second.  A bar that passes the ends of
        the other net's fingers stands off from them by the poly space."""
        fingers = [k for k, gate in enumerate(self.gates) if gate == net]
        passes = any(self.gates[k] != net for k in range(min(fingers), max(fingers) + 1))
        offset = 0.38 if passes else 0.10
        edge = self.top if side > 0 else self.y

        def level(distance):
            return edge + side * distance

        left = self.x + 0.34 + min(fingers) * self.pitch - 0.1
        right = self.x + 0.34 + max(fingers) * self.pitch + self.length + 0.1
        box(POLY, left, level(offset), right, level(offset + 0.45))
        for k in fingers:
            centre = self.x + 0.34 + k * self.pitch + self.length / 2
            if passes:
                box(POLY, centre - self.length / 2, level(0.10), centre + self.length / 2, level(offset + 0.05))
            box(CONT, centre - 0.08, level(offset + 0.22), centre + 0.08, level(offset + 0.38))
        stub = self.x + self.width + 0.40 if side > 0 else self.x - 0.40
        metal(1, min(left, stub - 0.145), level(offset + 0.17), max(right, stub + 0.145), level(offset + 0.43))
        cut(1, stub, level(offset + 0.30))
        return stub, level(offset + 0.30)


class Tie:
    """A substrate tie (the kit's ptap1) or an n-well tie of one net."""

    def __init__(self, net, well=False):
        self.net, self.well = net, well
        self.width, self.gated_below = 1.0, False

    def draw(self, x, y, taps):
        self.x, self.y, self.top = x, y, y + 1.0
        if self.well:
            box(ACTIV, x, y, x + 1.0, y + 1.0)
            for i in range(2):
                for j in range(2):
                    box(CONT, x + 0.25 + i * 0.34, y + 0.25 + j * 0.34, x + 0.41 + i * 0.34, y + 0.41 + j * 0.34)
            metal(1, x + 0.18, y + 0.18, x + 0.82, y + 0.82)
        else:
            place(pcell("ptap1", w=um(1.0), l=um(1.0)), x, y)
        cut(1, x + 0.5, y + 0.5)
        taps.append((self.net, x + 0.5, y + 0.5))


class Resistor:
    """rhigh laid along x, each head widened to one Via1."""

    def __init__(self, nets):
        self.nets, self.gated_below = nets, False
        self.width = RHIGH[1] + 2.0

    def draw(self, x, y, taps):
        self.x, self.y, self.top = x, y, y + RHIGH[0]
        body = x + 1.0
        place(pcell("rhigh", w=um(RHIGH[0]), l=um(RHIGH[1]), b="0"), body, y + RHIGH[0], 270)
        for net, head, outward in ((self.nets[0], body - 0.15, -1), (self.nets[1], body + RHIGH[1] + 0.15, 1)):
            far = head + outward * 0.85
            metal(1, min(head, far), y + 0.02, max(head, far), y + 0.48)
            cut(1, head + outward * 0.55, y + 0.25)
            taps.append((net, head + outward * 0.55, y + 0.25))


def nmos(size, columns, gates):
    return Device("nmos", size, columns, gates)


def pmos(size, columns, gates):
    return Device("pmos", size, columns, gates)


def nets_of(item):
    if isinstance(item, Device):
        return item.columns + item.gates
    return item.nets if isinstance(item, Resistor) else [item.net]


def ceiling(item):
    return item.top + (0.83 if isinstance(item, Device) else 0.0)


def row_width(row):
    return sum(item.width + (GAP_LEFT if item.gated_below else GAP) for item in row)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# The input pair (xm1 outside, xm2 inside), the follower pair (vb outside, vs
# inside) and the mirror (xm3 outside, xm4 inside) are each laid ABBA between
# dummies.  The sinks and the tail halves stand mirrored about the bias
# device.  The mirror stands over the input pair, and the followers and the
# vs follower's sink beside it, so that n1 and nsf, which lie in the loop,
# stay short: 50 fF more on nsf cost 4 degrees of phase margin at fast_hot.
ROWS = [
    [Resistor(["vdd", "nrb"])],
    [Tie("vss"),
     nmos(SINK, ["vss", "vss"], ["vss"]),
     nmos(SINK, ["vss", "nsr"], ["nbias"]),
     nmos(SINK, ["vss", "ntail", "vss"], ["nbias", "nbias"]),
     nmos(SINK, ["vss", "nbias"], ["nbias"]),
     nmos(SINK, ["vss", "ntail", "vss"], ["nbias", "nbias"]),
     nmos(SINK, ["nsf", "vss"], ["nbias"]),
     nmos(SINK, ["vss", "vss"], ["vss"]),
     Tie("vss")],
    [Tie("vss"),
     nmos(FINGER, ["vss", "vss"], ["vss"]),
     nmos(FINGER, ["n1", "ntail", "o1", "ntail", "n1"], ["nsf", "nsr", "nsr", "nsf"]),
     nmos(FINGER, ["vss", "vss"], ["vss"]),
     nmos(FINGER, ["vss", "vss"], ["vss"]),
     nmos(FINGER, ["vdd", "nsr"], ["vb"]),
     nmos(FINGER, ["nsf", "nfd", "nsf"], ["vs", "vs"]),
     nmos(FINGER, ["nsr", "vdd"], ["vb"]),
     nmos(FINGER, ["vss", "vss"], ["vss"]),
     nmos(PULL_DOWN, ["vss", "nsf"], ["enb"]),
     Tie("vss")],
    [Tie("vdd", well=True),
     pmos(FINGER, ["vdd", "vdd"], ["vdd"]),
     pmos(FINGER, ["n1", "vdd", "o1", "vdd", "n1"], ["n1"] * 4),
     pmos(FINGER, ["vdd", "vdd"], ["vdd"]),
     pmos(INVERTER_P, ["vdd", "enb"], ["en"]),
     pmos(FOLLOW_EN, ["vdd", "nfd"], ["enb"]),
     Tie("vdd", well=True),
     Tie("vss"),
     nmos(INVERTER_N, ["vss", "enb"], ["en"]),
     nmos(BIAS_EN, ["nbias", "nrb"], ["en"]),
     nmos(PULL_DOWN, ["vss", "nbias"], ["enb"]),
     nmos(PULL_O1, ["vss", "o1"], ["enb"]),
     Tie("vss")],
]

row_nets = [set(net for item in row for net in nets_of(item)) for row in ROWS]
row_nets[0].add("vdd")            # the first channel's vdd track runs on into the vdd strap
row_nets[-1].add("o1")            # the pass gate and the Miller plate join o1 on the last channel
RISERS = sorted(net for net in set().union(*row_nets) if sum(net in nets for nets in row_nets) > 1 or net in PINS)
X_PASS = snap(ROW_X + max(row_width(row) for row in ROWS) + PASS_GAP)

# ------------------------------------------------------------------------------
# Rows of devices
# ------------------------------------------------------------------------------
channels = []                     # taps of each row, and the y of each net's track above it
y = 0.0
for row, nets in zip(ROWS, row_nets):
    taps, x = [], ROW_X
    for item in row:
        x += GAP_LEFT if item.gated_below else GAP
        item.draw(x, y, taps)
        x += item.width
    first = snap(max(ceiling(item) for item in row) + 0.6)
    order = [net for net in RISERS if net in nets] + sorted(nets - set(RISERS))
    channels.append((taps, {net: first + index * PITCH for index, net in enumerate(order)}))
    y = snap(first + (len(order) - 1) * PITCH + ROW_SPACE)

# one n-well over the PMOS of the last row and their ties
wells = [item for item in ROWS[-1] if getattr(item, "kind", "") == "pmos" or getattr(item, "well", False)]
box(NWELL, min(item.x for item in wells) - 0.6, wells[0].y - 0.6,
    max(item.x + item.width for item in wells) + 0.6, max(ceiling(item) for item in wells) + 0.3)

# ------------------------------------------------------------------------------
# Pass device
# ------------------------------------------------------------------------------
# Sources run down to the vdd strap and drains up to the vcc strap, each
# column on a Via1 array.  The gate bar is below, and its Via1 at the left
# rises to the last channel's o1 track.  The vdd strap is centred on the
# first channel's vdd track, which joins it on Metal3.
pass_count = PASS[2]
Y_PASS = snap(channels[0][1]["vdd"] + STRAP_GAP + STRAP / 2)
device = Device("pmos", PASS[:2], [], ["o1"] * pass_count, below=True)
device.draw(X_PASS, Y_PASS, channels[-1][0])
pass_right, pass_top = X_PASS + device.width, device.top
vdd_strap = (Y_PASS - STRAP_GAP - STRAP, Y_PASS - STRAP_GAP)
vcc_strap = (pass_top + STRAP_GAP, pass_top + STRAP_GAP + STRAP)

via1 = {"vdd": 0, "vcc": 0}
for k in range(pass_count + 1):
    column = X_PASS + 0.15 + k * device.pitch
    net = "vcc" if k % 2 else "vdd"
    metal(1, column - 0.13, Y_PASS + 0.05, column + 0.13, pass_top - 0.05)
    via1[net] += vias(1, column - 0.095, Y_PASS + 0.15, column + 0.095, pass_top - 0.15)
    if net == "vcc":
        metal(2, column - LINE / 2, Y_PASS + 0.05, column + LINE / 2, vcc_strap[0] + 0.5)
    else:
        metal(2, column - LINE / 2, vdd_strap[1] - 0.5, column + LINE / 2, pass_top - 0.05)

# n-well tie beside it, down to the vdd strap
tie_x = pass_right + TIE_GAP
box(ACTIV, tie_x, Y_PASS, tie_x + 0.6, pass_top)
for j in range(int((PASS[0] - 0.3) // 0.36) + 1):
    box(CONT, tie_x + 0.22, Y_PASS + 0.15 + j * 0.36, tie_x + 0.38, Y_PASS + 0.31 + j * 0.36)
metal(1, tie_x + 0.05, Y_PASS + 0.05, tie_x + 0.55, pass_top - 0.05)
vias(1, tie_x + 0.205, Y_PASS + 0.15, tie_x + 0.395, pass_top - 0.15)
metal(2, tie_x + 0.05, vdd_strap[1] - 0.5, tie_x + 0.55, pass_top - 0.05)
box(NWELL, X_PASS - 0.6, Y_PASS - 0.6, tie_x + 1.0, pass_top + 0.6)

# ------------------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------------------
strap_cuts = {}
for net, x2, (y1, y2) in (("vdd", tie_x + 0.6, vdd_strap), ("vcc", pass_right, vcc_strap)):
    for level in range(2, 8):
        metal(level, X_PASS, y1, x2, y2)
    strap_cuts[net] = {}
    for level in range(2, 7):
        inset = {5: 0.42, 6: 0.5}.get(level, 0.05)
        strap_cuts[net][level] = vias(level, X_PASS + inset, y1 + inset, x2 - inset, y2 - inset)

# ------------------------------------------------------------------------------
# Miller capacitor
# ------------------------------------------------------------------------------
# The bottom plate (vcc) joins the vcc strap on Metal5.  The top plate (o1)
# is reached through TopVia2 from a TopMetal2 line that comes over from a via
# stack on the last channel's o1 track.
mim_x, mim_y = X_PASS + 0.6, vcc_strap[1] + BRIDGE + 0.1
plate = (mim_x + 0.55, mim_y + 0.55, mim_x + MILLER[0] - 0.55, mim_y + MILLER[1] - 0.55)
o1_y = channels[-1][1]["o1"]
if not plate[1] + 1.0 <= o1_y <= plate[3] - 1.0:
    raise RuntimeError(f"lna_feed.py: the o1 track at {o1_y:.2f} um misses the Miller plate; move the capacitor")

metal(5, X_PASS, vcc_strap[1], pass_right, vcc_strap[1] + BRIDGE)
stack(X_PASS - O1_STACK, o1_y, 3, 7)
metal(7, X_PASS - O1_STACK - 1.0, o1_y - 1.0, plate[0] + 8.0, o1_y + 1.0)
place(pcell("cmim", w=um(MILLER[0]), l=um(MILLER[1])), mim_x, mim_y)
vias(6, plate[0] + 0.5, o1_y - 0.5, plate[0] + 7.5, o1_y + 0.5)

# ------------------------------------------------------------------------------
# Channels and risers
# ------------------------------------------------------------------------------
# Each riser stands at the median of its net's taps, moved right where it
# would come closer than a pitch to the one before.
wanted = {net: median([x for taps, _ in channels for tap, x, _ in taps if tap == net]) for net in RISERS}
riser_x = {}
for net in sorted(RISERS, key=wanted.get):
    riser_x[net] = snap(max([wanted[net]] + [x + PITCH for x in riser_x.values()]))
if max(riser_x.values()) > X_PASS - O1_STACK - 1.3:
    raise RuntimeError("lna_feed.py: a riser runs into the o1 stack; widen PASS_GAP")

spans = {}
for index, (taps, tracks) in enumerate(channels):
    for net, x, y in taps:
        metal(2, x - LINE / 2, y - 0.145, x + LINE / 2, tracks[net] + 0.145)
        cut(2, x, tracks[net])
    for net, track in tracks.items():
        xs = [x for tap_net, x, _ in taps if tap_net == net]
        if net in riser_x:
            xs.append(riser_x[net])
            cut(3, riser_x[net], track)
            spans.setdefault(net, []).append(track)
        if index == 0 and net == "vdd":
            xs.append(X_PASS + 1.0)
        metal(3, min(xs) - 0.145, track - LINE / 2, max(xs) + 0.145, track + LINE / 2)

block_top = max(plate[3] + 1.75, max(max(ys) for ys in spans.values()) + 1.0)
for net, ys in spans.items():
    high = block_top - 0.2 if net in PINS else max(ys) + 0.145
    metal(4, riser_x[net] - LINE / 2, min(ys) - 0.145, riser_x[net] + LINE / 2, high)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
for net in PINS:
    label(4, net, riser_x[net], block_top - 0.5)
label(7, "vdd", (X_PASS + pass_right) / 2, sum(vdd_strap) / 2)
label(7, "vcc", (X_PASS + pass_right) / 2, sum(vcc_strap) / 2)


# ------------------------------------------------------------------------------
# Current density
# ------------------------------------------------------------------------------
def contacts(kind, size, count):
    """Contacts in one source or drain column of a kit MOS."""
    cell = pcell(kind, w=um(size[0] * count), l=um(size[1]), ng=str(count))
    return sum(1 for _ in cell.shapes(layout.layer(*CONT)).each()) // (count + 1)


def rising(name, current, cuts):
    """A branch from one device column up to its riser, one cut a level."""
    return [(f"{name} contacts", current, ("cut", 0),   cuts),
            (f"{name} column",   current, ("metal", 1), 0.16),
            (f"{name} Via1",     current, ("cut", 1),   1),
            (f"{name} Metal2",   current, ("metal", 2), LINE),
            (f"{name} Via2",     current, ("cut", 2),   1),
            (f"{name} track",    current, ("metal", 3), LINE),
            (f"{name} Via3",     current, ("cut", 3),   1),
            (f"{name} riser",    current, ("metal", 4), LINE)]


pass_contacts = contacts("pmos", PASS[:2], pass_count)
column_ma = PASS_MA / (pass_count // 2)
density = [
    ("pass drain contacts",  PASS_MA,   ("cut", 0),   pass_contacts * (pass_count // 2)),
    ("pass drain column",    column_ma, ("metal", 1), LINE),
    ("pass drain Via1",      PASS_MA,   ("cut", 1),   via1["vcc"]),
    ("pass drain Metal2",    column_ma, ("metal", 2), LINE),
    ("pass source contacts", PASS_MA,   ("cut", 0),   pass_contacts * (pass_count // 2 + 1)),
    ("pass source column",   column_ma, ("metal", 1), LINE),
    ("pass source Via1",     PASS_MA,   ("cut", 1),   via1["vdd"]),
    ("pass source Metal2",   column_ma, ("metal", 2), LINE),
]
for net, current in (("vcc", PASS_MA), ("vdd", PASS_MA + OWN_MA)):
    density += [(f"{net} strap {METAL_NAMES[level]}", current, ("metal", level), STRAP) for level in range(2, 8)]
    density += [(f"{net} strap {CUT_NAMES[level]}", current, ("cut", level), strap_cuts[net][level])
                for level in range(2, 7)]
density += [
    ("bias head contact", BIAS_MA, ("cut", 0),        1),
    ("bias head Via1",    BIAS_MA, ("cut", 1),        1),
    ("bias rhigh body",   BIAS_MA, ("body", "rhigh"), RHIGH[0]),
]
density += rising("bias", BIAS_MA, contacts("nmos", SINK, 1))
density += rising("follower", FOLLOWER_MA, contacts("nmos", FINGER, 1))
density += rising("tail", TAIL_MA, contacts("nmos", SINK, 2))
density += rising("vdd feed", OWN_MA, 1)[-3:] + rising("vss return", OWN_MA, 1)[-3:]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
report = [
    f"{'width':18s} {tie_x + 1.0:7.2f} um",
    f"{'height':18s} {block_top - vdd_strap[0]:7.2f} um",
]
print("\n".join(report))

write_outputs(layout, globals().get("output", "build/gds/lna_feed.gds"), report, "lna_feed.py", density=density)
