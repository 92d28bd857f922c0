# ==============================================================================
# wiring.py : capacitance of a drawn net from the kit's stack
# ==============================================================================

import re

import pya

from drawing import METALS

EPSILON_0 = 8.854e-18             # F/um
STACK_NAMES = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1", 7: "TopMetal2"}


def read_stack(path):
    """Height above the silicon, thickness and series t/er of the dielectric
    under each metal of an extraction stack (ITF), in um."""
    entries = []
    for line in open(path):
        found = re.match(r"\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^}]*)\}", line)
        if not found:
            continue
        fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", found.group(3)))
        try:
            thickness = float(fields["THICKNESS"])
            permittivity = float(fields["ER"]) if found.group(1) == "DIELECTRIC" else 0.0
        except (KeyError, ValueError):
            raise ValueError(f"{path}: unreadable layer '{line.strip()}'") from None
        entries.append((found.group(1), found.group(2), thickness, permittivity))
    if not any(name == "Trench" for _, name, _, _ in entries):
        raise ValueError(f"{path}: no Trench, so the silicon surface is unknown")

    # The stack is listed from the top; the silicon surface is the top of the trench.
    levels, height, electric, above = {}, 0.0, 0.0, False
    for kind, name, thickness, permittivity in reversed(entries):
        if kind == "DIELECTRIC" and above:
            height += thickness
            electric += thickness / permittivity
        elif kind == "CONDUCTOR" and above:
            levels[name] = (height, thickness, electric)
        above = above or name == "Trench"
    missing = [name for name in STACK_NAMES.values() if name not in levels]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return levels


def region(boxes, dbu):
    found = pya.Region()
    for x1, y1, x2, y2 in boxes:
        found.insert(pya.DBox(x1, y1, x2, y2).to_itype(dbu))
    return found.merged()


def wiring_ff(top, shapes, levels, reach=5.0):
    """Capacitance of a net (fF), given as {level: boxes in um} inside top.

    Over other nets' lower metal it is a plate.  Over the substrate it is a
    line (Sakurai and Tamaru): area where no lower metal of the net lies,
    and fringe on each outer edge, as thick as the net's metal stacked on
    that edge.  Beside other nets' metal on its own level within reach, it
    is a sidewall plate.
    """
    layout = top.layout()
    dbu = layout.dbu
    metals = {level: pya.Region(top.begin_shapes_rec(layout.layer(*METALS[level]))).merged() for level in STACK_NAMES}
    nets = {level: region(boxes, dbu) for level, boxes in shapes.items()}
    outlines = {level: net.edges() for level, net in nets.items()}
    total, below = 0.0, pya.Region()
    for level in sorted(nets):
        height, thickness, electric = levels[STACK_NAMES[level]]
        permittivity = EPSILON_0 * height / electric
        net = nets[level]
        open_area = net - below

        # plates over other nets
        for lower in range(level - 1, 0, -1):
            plate = open_area & (metals[lower] - nets.get(lower, pya.Region()))
            lower_height, lower_thickness, _ = levels[STACK_NAMES[lower]]
            total += permittivity * plate.area() * dbu ** 2 / (height - lower_height - lower_thickness)
            open_area -= plate
        total += permittivity * 1.15 * open_area.area() * dbu ** 2 / height

        # fringe of the edges that start on this level, up as far as the
        # levels above share them
        edges = (outlines[level] - below.edges()).outside_part(below)
        upper = level
        while not edges.is_empty():
            shared = edges & outlines[upper + 1] if upper + 1 in outlines else pya.Edges()
            upper_height, upper_thickness, _ = levels[STACK_NAMES[upper]]
            stacked = upper_height + upper_thickness - height
            total += permittivity * 1.40 * (stacked / height) ** 0.222 * (edges - shared).length() * dbu
            edges, upper = shared, upper + 1

        # sidewalls
        others = metals[level] - net
        for pair in net.separation_check(others, round(reach / dbu), False, pya.Metrics.Projection).each():
            if pair.distance() > 0:
                total += permittivity * thickness * pair.first.length() / pair.distance()
        below = (below + net).merged()
    return total * 1e15
