# ==============================================================================
# drawing.py : layers, rules and drawing helpers for the layout scripts
# ==============================================================================

import os

import pya

PDK_ROOT   = os.environ.get("PDK_ROOT", "/opt/pdk")
PRIMITIVES = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIAS   = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
CONT   = (6, 0)
GRID   = 0.005

# level: cut size, cut space, wider space inside arrays of more than 3 by 3
VIA_SIZE  = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42, 6: 0.90}
VIA_SPACE = {1: 0.22, 2: 0.22, 3: 0.22, 4: 0.22, 5: 0.42, 6: 1.06}
VIA_WIDE  = {1: 0.29, 2: 0.29, 3: 0.29, 4: 0.29, 5: 0.42, 6: 1.06}

# metal landing of each level in a stack, wide enough for arrays of cuts
WIDE = {1: 1.73, 2: 1.73, 3: 1.73, 4: 1.73, 5: 1.46, 6: 2.10, 7: 2.00}
# enclosure of a via level by the metal below and above it
ENCLOSURE = {1: (0.05, 0.05), 2: (0.05, 0.05), 3: (0.05, 0.05), 4: (0.05, 0.05), 5: (0.10, 0.42), 6: (0.50, 0.50)}

# Resistance of one cut (ohm) and of a square of metal (ohm), from the kit's
# typical extraction stack (sg13g2_typ.itf)
CUT_OHM   = {1: 9.0, 2: 9.0, 3: 9.0, 4: 9.0, 5: 2.2, 6: 1.1}
SHEET_OHM = {1: 0.110, 2: 0.088, 5: 0.088, 6: 0.018, 7: 0.011}

# Centre heights above Activ (um), from the kit's 2.5D stack (sg13g2_beol.lyd25)
STACK_Z = {"Metal1": 1.25, "Metal2": 2.245, "Metal3": 3.275, "Metal5": 5.335, "TopMetal1": 7.43, "TopMetal2": 12.73}

# ------------------------------------------------------------------------------
# npn13G2 of the kit, turned by 270 degrees
# ------------------------------------------------------------------------------
# Base bar left, collector bar right, emitter in the middle on Metal2,
# substrate ring of Activ around it.  x and y from the emitter centre.
BASE_BAR = (-1.26, -0.975, -1.02, 0.975)
COLL_BAR = (1.01, -0.925, 1.25, 0.925)
BASE_PAD = (-2.41, -0.975, -1.02, 0.975)    # Metal1 widened from the bar inside the ring
COLL_PAD = (1.01, -0.925, 2.86, 0.925)
BASE_M2  = (-2.41, -0.975, -1.33, 0.975)    # Metal2, 0.5 um off the emitter's Metal2
COLL_M2  = (1.30, -0.925, 2.86, 0.925)
EMITTER  = (-0.785, -0.925, 0.77, 0.925)    # the HBT's own Metal2 on the emitter
RING_OUT = (-3.13, -3.15, 3.58, 3.15)
RING_IN  = (-2.63, -2.65, 3.08, 2.65)


# ------------------------------------------------------------------------------
# Current density
# ------------------------------------------------------------------------------
# SG13G2 Process Specification, section 2.15 (Maximum Current Densities),
# rated for 11 years at 105 C and held here at 85 C.  The kit's layout rules
# give no current limits.  Metal in mA per um of width, cuts in mA a cut,
# level 0 is Cont.  Narrow lines have a fixed limit instead: Metal1 under
# 0.36 um carries 0.36 mA, Metal2 to Metal5 under 0.3 um 0.6 mA.  An rsil
# body is held by its contacts; rppd and rhigh bodies have their own limit.
JMAX_METAL    = {1: 1.0, 2: 2.0, 3: 2.0, 4: 2.0, 5: 2.0, 6: 15.0, 7: 16.0}
JMAX_CUT      = {0: 0.3, 1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4, 5: 1.4, 6: 10.0}
JMAX_NARROW   = {1: (0.36, 0.36), 2: (0.3, 0.6), 3: (0.3, 0.6), 4: (0.3, 0.6), 5: (0.3, 0.6)}
JMAX_RESISTOR = {"rppd": 1.2, "rhigh": 0.6}
METAL_NAMES   = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1", 7: "TopMetal2"}
CUT_NAMES     = {0: "Cont", 1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1", 6: "TopVia2"}

# Currents at fast_hot (ff, 1.32 V, 85 C), where every DC path carries most.
# A stage runs at 0.82 mA there, and the largest mean plus three sigma of the
# three stages over 200 mismatch samples is 1.106 mA (make mismatch,
# doc/mismatch.csv).  The reference is 0.7 mA x 358.15 K / 300.15 K.
STAGE_MA = 1.11
IREF_MA  = 0.835


def density_table(paths):
    """Lines of the current-density table and the names of the paths over
    their limit.  Each path is (name, mA, element, size): element is
    ("metal", level) with size its narrowest width in um, ("cut", level)
    with size its number of cuts, or ("body", "rppd" or "rhigh") with size
    the resistor's width in um."""
    lines = ["# current density at fast_hot, 85 C; limits from the SG13G2 Process Specification, section 2.15",
             f"# {'path':<24} {'mA':>6}  {'element':<10} {'size':>8}  {'load':>12}  {'limit':>12}  use"]
    over = []
    for name, current, (kind, level), size in paths:
        if size <= 0:
            raise ValueError(f"{name}: no width or cuts given")
        if kind == "cut":
            element, load, limit, unit = CUT_NAMES[level], current / size, JMAX_CUT[level], "mA/cut"
            shown = f"{size:d} cuts"
        elif kind == "metal":
            element, shown = METAL_NAMES[level], f"{size:.2f} um"
            narrow = JMAX_NARROW.get(level)
            if narrow and size < narrow[0]:
                load, limit, unit = current, narrow[1], "mA"
            else:
                load, limit, unit = current / size, JMAX_METAL[level], "mA/um"
        elif kind == "body":
            element, shown = level, f"{size:.2f} um"
            load, limit, unit = current / size, JMAX_RESISTOR[level], "mA/um"
        else:
            raise ValueError(f"{name}: unknown element {kind}")
        use = load / limit
        if use > 1.0:
            over.append(name)
        lines.append(f"{name:<26} {current:6.3f}  {element:<10} {shown:>8}  {load:6.3f} {unit:<6}"
                     f"{limit:6.2f} {unit:<6} {100 * use:4.0f} %")
    return lines, over


def bar_contacts(length):
    """A resistor PCell contacts each head through one bar of Cont.  It is
    counted as the standard 0.16 um contacts that fit along it at 0.18 um
    spacing, because the kit's limit is given per contact."""
    return fit(length, 0.16, 0.18)


def um(value):
    """A PCell length in um, as the kit's PCells take it."""
    return f"{value:g}u"


def snap(value):
    return round(value / GRID) * GRID


def fit(length, size, space):
    return max(1, int((length + space + 1e-6) // (size + space)))


def new_layout(name):
    """An empty layout in the kit's technology, with its top cell."""
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def write_outputs(layout, output, report, script, density=None):
    """The GDS, and beside it the tables that the script printed.  A path
    over its current limit stops the build before the GDS is written."""
    if density is not None:
        lines, over = density_table(density)
        print("\n".join(lines))
        if over:
            # Raised, not sys.exit, for the reason given in Drawing.pcell
            raise RuntimeError(f"layout/{script}: over the kit's current limit: {', '.join(over)}")
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    stem = os.path.splitext(output)[0]
    with open(stem + ".distances", "w") as table:
        table.write(f"# written by layout/{script} (make gds)\n" + "\n".join(report) + "\n")
    if density is not None:
        with open(stem + ".density", "w") as table:
            table.write(f"# written by layout/{script} (make gds)\n" + "\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
class Drawing:
    """Shapes, cuts, kit cells and labels drawn into one top cell."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.primitives = None

    def box(self, spec, x1, y1, x2, y2):
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        self.top.shapes(self.layout.layer(*spec)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def metal(self, level, x1, y1, x2, y2):
        self.box(METALS[level], x1, y1, x2, y2)

    def vias(self, level, x1, y1, x2, y2):
        """As many cuts of one level as fit in the box, centred."""
        size, space = VIA_SIZE[level], VIA_SPACE[level]
        columns, rows = fit(x2 - x1, size, space), fit(y2 - y1, size, space)
        row_space = space
        if columns > 3 and rows > 3:
            # the wider space is needed in one direction only
            row_space = VIA_WIDE[level]
            rows = fit(y2 - y1, size, row_space)
        x0 = snap((x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2)
        y0 = snap((y1 + y2) / 2 - (rows * size + (rows - 1) * row_space) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * (size + space), y0 + j * (size + row_space)
                self.box(VIAS[level], x, y, x + size, y + size)
        return columns * rows

    def stack(self, x, y, low, high):
        """Via stack from metal low to metal high, each level filled with
        cuts.  Returns the number of cuts of each via level."""
        for level in range(low, high + 1):
            half = WIDE[level] / 2
            self.metal(level, x - half, y - half, x + half, y + half)
        cuts = {}
        for level in range(low, high):
            below, above = ENCLOSURE[level]
            half = min(WIDE[level] / 2 - below, WIDE[level + 1] / 2 - above)
            cuts[level] = self.vias(level, x - half, y - half, x + half, y + half)
        return cuts

    def pad_stack(self, pad, low, high):
        """A resistor head widened to a pad, with cuts from metal low to metal
        high.  Returns the number of cuts of each via level."""
        x1, y1, x2, y2 = pad
        for level in range(low, high + 1):
            self.metal(level, x1, y1, x2, y2)
        cuts = {}
        for level in range(low, high):
            below, above = ENCLOSURE[level]
            inset = max(below, above)
            cuts[level] = self.vias(level, x1 + inset, y1 + inset, x2 - inset, y2 - inset)
        return cuts

    def label(self, level, name, x, y):
        number = METALS[level][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))
        self.box((number, 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def pcell(self, name, **params):
        # Raised, not sys.exit: klayout -zz ends a script's sys.exit(message)
        # silently with status 0.
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"{self.top.name}: the kit's {name} PCell did not load; "
                               "KLAYOUT_PATH must hold the kit's klayout folder")
        return cell

    def kit_cell(self, name):
        """A copy of a fixed cell from the kit's sg13g2_pr.gds."""
        if self.primitives is None:
            self.primitives = pya.Layout()
            self.primitives.read(PRIMITIVES)
        cell = self.layout.create_cell(name)
        cell.copy_tree(self.primitives.cell(name))
        return cell

    def place(self, cell, x, y, rotation=0):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1.0, rotation, False, x, y)))

    def heads(self, cell, x, y, rotation=0):
        """Metal1 heads of a placed resistor, in the cell's own order (bottom first)."""
        turn = pya.DCplxTrans(1.0, rotation, False, x, y)
        found = sorted((shape.dbox for shape in cell.shapes(self.layout.layer(8, 0)).each()), key=lambda b: b.bottom)
        return [tuple(getattr(turn * b, side) for side in ("left", "bottom", "right", "top")) for b in found]

    # --------------------------------------------------------------------------
    # npn13G2 wiring
    # --------------------------------------------------------------------------
    def ring_tap(self, x, y, every_side):
        """Contacts and Metal1 on the substrate ring.  An active HBT is tapped
        on the bottom side only, which keeps vss off the pads and from under
        the straps above it."""
        ox1, oy1, ox2, oy2 = RING_OUT
        ix1, iy1, ix2, iy2 = RING_IN
        sides = [(ox1, oy1, ox2, iy1)]
        if every_side:
            sides += [(ox1, iy2, ox2, oy2), (ox1, iy1, ix1, iy2), (ix2, iy1, ox2, iy2)]
        for x1, y1, x2, y2 in sides:
            self.metal(1, x + x1, y + y1, x + x2, y + y2)
            size, space = 0.16, 0.20
            horizontal = x2 - x1 > y2 - y1
            count = int(((x2 - x1 if horizontal else y2 - y1) - 0.3 + space) // (size + space))
            for k in range(count):
                offset = 0.15 + k * (size + space)
                if horizontal:
                    cx, cy = x1 + offset, (y1 + y2) / 2 - size / 2
                else:
                    cx, cy = (x1 + x2) / 2 - size / 2, y1 + offset
                self.box(CONT, x + cx, y + cy, x + cx + size, y + cy + size)

    def bar_to_metal2(self, x, y, pad, strap):
        """Metal1 pad widened from a device bar, its cuts and the Metal2 over it.

        Returns the cut area and the number of cuts.
        """
        x1, y1, x2, y2 = pad
        self.metal(1, x + x1, y + y1, x + x2, y + y2)
        x1, y1, x2, y2 = strap
        self.metal(2, x + x1, y + y1, x + x2, y + y2)
        # the full 0.05 um enclosure on the long sides, the least on the others
        area = (max(pad[0], strap[0]) + 0.01, y + y1 + 0.05, min(pad[2], strap[2]) - 0.01, y + y2 - 0.05)
        return area, self.vias(1, x + area[0], area[1], x + area[2], area[3])

    def dummy(self, x, y):
        """Every terminal of a dummy HBT on vss through its ring."""
        self.bar_to_metal2(x, y, BASE_PAD, BASE_M2)
        self.bar_to_metal2(x, y, COLL_PAD, COLL_M2)
        self.metal(2, x + BASE_M2[0], y + EMITTER[1], x + COLL_M2[2], y + EMITTER[3])
        self.metal(2, x + COLL_M2[0], y - 0.2, x + RING_OUT[2], y + 0.2)
        self.vias(1, x + RING_IN[2] + 0.05, y - 0.1, x + RING_OUT[2] - 0.05, y + 0.1)
