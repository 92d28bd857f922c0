# ==============================================================================
# test_switch_layout.py : drawn iref route against its extraction
# ==============================================================================

from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
DISTANCES = ROOT / "build" / "gds" / "lna_switch.distances"
EXTRACTED = ROOT / "build" / "extracted" / "lna_switch.spice"
ROUTE_LIMIT = 1.5                 # ohm, iref pin to vb pin with the channel left out


def net_of(node, nets):
    for net in nets:
        if node == net or node.startswith(net + "__"):
            return net
    return None


def route_ohm(text, source="iref", drain="vb", channel_ohm=500.0):
    """Resistance from pin source to pin drain of an extracted netlist, less
    the channels.  Every MOS finger between the two nets is given channel_ohm,
    so the fingers share the current evenly as the switch's own channel
    makes them, and their parallel value is taken off again."""
    nets = (source, drain)
    resistors, fingers = [], 0
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "RrXx":
            continue
        if fields[0][0] in "Rr":
            if len(fields) < 4:
                raise ValueError(f"unreadable resistor: {line}")
            if net_of(fields[1], nets) or net_of(fields[2], nets):
                try:
                    value = float(fields[3])
                except ValueError:
                    raise ValueError(f"unreadable resistor: {line}") from None
                if not value > 0:
                    raise ValueError(f"resistor of no value: {line}")
                resistors.append((fields[1], fields[2], value))
        elif len(fields) > 5 and {net_of(fields[1], nets), net_of(fields[3], nets)} == set(nets):
            resistors.append((fields[1], fields[3], channel_ohm))
            fingers += 1
    if fingers == 0:
        raise ValueError(f"no device between {source} and {drain}")

    nodes = sorted({node for a, b, _ in resistors for node in (a, b)})
    for pin in nets:
        if pin not in nodes:
            raise ValueError(f"pin {pin} is not in the netlist")
    index = {node: i for i, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for a, b, value in resistors:
        i, j = index[a], index[b]
        conductance[i, i] += 1 / value
        conductance[j, j] += 1 / value
        conductance[i, j] -= 1 / value
        conductance[j, i] -= 1 / value

    # drain pin grounded, 1 A into the source pin
    kept = [i for node, i in index.items() if node != drain]
    current = numpy.zeros(len(kept))
    current[kept.index(index[source])] = 1.0
    voltage = numpy.linalg.solve(conductance[numpy.ix_(kept, kept)], current)
    return voltage[kept.index(index[source])] - channel_ohm / fingers


def finger(name, drain, source):
    return f"{name} {drain} enb {source} vdd sg13_lv_pmos w=10u l=0.2u"


# ------------------------------------------------------------------------------
# Route resistance on known networks
# ------------------------------------------------------------------------------

def test_one_finger_in_series():
    text = "\n".join(["R1 iref iref__a 0.3", "R2 vb vb__a 0.7", finger("X1", "vb__a", "iref__a")])
    assert route_ohm(text) == pytest.approx(1.0, rel=1e-9)


def test_fingers_on_a_shared_strap():
    # Two fingers, the second 1 ohm further along the iref strap.  Even
    # sharing puts 0.5 A through that 1 ohm, which dissipates as a quarter
    # ohm in series: 0.1 + 0.25 + 0.2.
    text = "\n".join(["R1 iref iref__a 0.1", "R2 iref__a iref__b 1.0", "R3 vb vb__a 0.2",
                      finger("X1", "vb__a", "iref__a"), finger("X2", "vb__a", "iref__b")])
    assert route_ohm(text, channel_ohm=1e4) == pytest.approx(0.55, rel=1e-4)


@pytest.mark.parametrize("near, far", [(0.2, 2.0), (2.0, 0.2)])
def test_either_side_counts(near, far):
    text = "\n".join([f"R1 iref iref__a {near}", f"R2 vb vb__a {far}", finger("X1", "vb__a", "iref__a")])
    assert route_ohm(text) == pytest.approx(2.2, rel=1e-9)


def test_lines_in_any_order():
    lines = ["R1 iref iref__a 0.1", "R2 iref__a iref__b 1.0", "R3 vb vb__a 0.2",
             finger("X1", "vb__a", "iref__a"), finger("X2", "iref__b", "vb__a")]
    assert route_ohm("\n".join(lines)) == pytest.approx(route_ohm("\n".join(reversed(lines))), rel=1e-12)


def test_other_nets_are_left_out():
    text = "\n".join(["R1 iref iref__a 0.3", "R2 vb vb__a 0.7", "R3 en enb 50", finger("X1", "vb__a", "iref__a")])
    assert route_ohm(text) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("text, message", [
    ("R1 iref iref__a 0.3\nR2 vb vb__a 0.7", "no device"),
    ("R1 iref iref__a 0.3\nR2 vb vb__a 0,7\n" + finger("X1", "vb__a", "iref__a"), "unreadable"),
    ("R1 iref iref__a 0.3\nR2 vb vb__a\n" + finger("X1", "vb__a", "iref__a"), "unreadable"),
    ("R1 iref iref__a 0\nR2 vb vb__a 0.7\n" + finger("X1", "vb__a", "iref__a"), "no value"),
    ("R1 iref__b iref__a 0.3\nR2 vb vb__a 0.7\n" + finger("X1", "vb__a", "iref__a"), "pin iref"),
], ids=["no finger", "garbled value", "value missing", "zero ohm", "pin missing"])
def test_bad_netlist_fails(text, message):
    with pytest.raises(ValueError, match=message):
        route_ohm(text)


# ------------------------------------------------------------------------------
# Drawn route against its extraction
# ------------------------------------------------------------------------------

def test_drawn_route_matches_extraction():
    for path, maker in ((DISTANCES, "make build/gds/lna_switch.gds"),
                        (EXTRACTED, "signoff extract signoff/lna_switch.toml lna_switch")):
        if not path.exists():
            pytest.fail(f"{path} is missing: {maker} writes it")
    figures = {line.split()[0]: float(line.split()[1]) for line in DISTANCES.read_text().splitlines()
               if line.strip() and not line.startswith("#")}
    estimate = figures["iref_to_vb_route"]
    extracted = route_ohm(EXTRACTED.read_text())
    assert 0 < extracted < ROUTE_LIMIT
    assert estimate == pytest.approx(extracted, rel=0.35)
