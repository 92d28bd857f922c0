# ==============================================================================
# test_node_caps.py : node capacitance tables from extracted netlists
# ==============================================================================

import pytest


@pytest.fixture(scope="module")
def caps_module(request):
    with pytest.MonkeyPatch.context() as patch:
        patch.syspath_prepend(str(request.path.parents[1] / "design"))
        import node_caps
    return node_caps


NETLIST = """* lna_core, extracted by Magic
.subckt lna_core b1 c1 vss
Xq1 c1 b1 ei1 vss npn13g2 nx=1
Cw0 b1 vss 1.5e-15
Cw1 b1__label0xt0 vss 0.5e-15
Cw2 b1 c1 0.2e-15
Cw3 c1 vss 3e-15
Cw4 c1 ei1 0.4e-15
Rw0 b1 b1__label0xt0 2.0
.ends lna_core
"""


def test_pieces_fold_into_their_net(caps_module):
    caps = caps_module.read_caps(NETLIST)
    assert caps[("b1", "vss")] == pytest.approx(2.0e-15)
    assert caps_module.coupling(caps, "c1", "b1") == pytest.approx(0.2e-15)
    assert caps_module.coupling(caps, "b1", "c1") == pytest.approx(0.2e-15)


def test_totals_and_largest_in_order(caps_module):
    table = caps_module.node_table(caps_module.read_caps(NETLIST), ["b1", "c1"])
    assert table["b1"]["total"] == pytest.approx(2.2e-15)
    assert table["c1"]["total"] == pytest.approx(3.6e-15)
    assert [name for name, _ in table["c1"]["largest"]] == ["vss", "ei1", "b1"]
    assert table["c1"]["vss"] == pytest.approx(3e-15)


def test_largest_whatever_the_order_of_lines(caps_module):
    lines = NETLIST.splitlines()
    reversed_text = "\n".join(lines[:3] + lines[3:8][::-1] + lines[8:])
    table = caps_module.node_table(caps_module.read_caps(reversed_text), ["c1"])
    assert [name for name, _ in table["c1"]["largest"]] == ["vss", "ei1", "b1"]


@pytest.mark.parametrize("text, message", [
    ("Rw0 b1 c1 2.0\n", "no wiring capacitors"),
    ("Cw0 b1 vss one-femto\n", "not a capacitor with a value"),
    ("Cw0 b1\n", "not a capacitor with a value"),
], ids=["no capacitors", "garbled value", "cut line"])
def test_bad_netlist_fails(caps_module, text, message):
    with pytest.raises(ValueError, match=message):
        caps_module.read_caps(text)


def test_node_without_capacitance_fails(caps_module):
    with pytest.raises(ValueError, match="b2 has no wiring"):
        caps_module.node_table(caps_module.read_caps(NETLIST), ["b1", "b2"])
