# ==============================================================================
# test_feed_layout.py : feed regulator's offset measurement and drawn ports
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pya
import pytest

ROOT    = Path(__file__).resolve().parents[1]
BENCH   = ROOT / "benches" / "feed_alone.sp"
GDS     = ROOT / "build" / "gds" / "lna_feed.gds"
DENSITY = ROOT / "build" / "gds" / "lna_feed.density"

sys.path.insert(0, str(ROOT / "layout"))
from drawing import STAGE_MA  # noqa: E402

# vcc steps to its first level at 20 ns and ramps to the second over the
# window (100 to 200 ns); the load resistor sets i(vmeter).
CASE = """* feed_alone measurement case
vvcc   vcc    0     pwl(0 0 20n {first} 100n {first} 200n {second})
vvb    vb     0     {vb}
vmeter vcc    nload 0
rload  nload  0     {load}
vspec  ispec  0     2.1
"""


def control():
    text = BENCH.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run(tmp_path, first, second, vb=0.886, load=452.5, drop=None):
    deck = CASE.format(first=first, second=second, vb=vb, load=load)
    if drop:
        deck = "\n".join(line for line in deck.splitlines() if not line.startswith(drop))
    (tmp_path / "case.sp").write_text(deck + "\n" + control() + "\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=environment)
    log = done.stdout + done.stderr
    if done.returncode or re.search(r"(?mi)^\s*error|failed!", log):
        raise RuntimeError(f"ngspice failed on the feed_alone case:\n{log[-2000:]}")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log)}


# ------------------------------------------------------------------------------
# Offset, drift and load
# ------------------------------------------------------------------------------

def test_offset_and_drift_of_a_rising_vcc(tmp_path):
    figures = run(tmp_path, 0.90, 0.91)
    assert figures["vcc_offset_mv"] == pytest.approx(19.0, abs=0.05)
    assert figures["vcc_drift_mv"] == pytest.approx(5.0, abs=0.05)
    assert figures["iload_ma"] == pytest.approx(0.905 / 452.5 * 1e3, rel=1e-3)
    assert figures["iload_spec_ma"] == pytest.approx(2.1, rel=1e-6)


def test_vcc_under_vb_reads_negative(tmp_path):
    figures = run(tmp_path, 0.86, 0.86)
    assert figures["vcc_offset_mv"] == pytest.approx(-26.0, abs=0.05)
    assert figures["vcc_drift_mv"] == pytest.approx(0.0, abs=0.01)


def test_falling_vcc_drifts_negative(tmp_path):
    figures = run(tmp_path, 0.91, 0.90)
    assert figures["vcc_offset_mv"] == pytest.approx(19.0, abs=0.05)
    assert figures["vcc_drift_mv"] == pytest.approx(-5.0, abs=0.05)


@pytest.mark.parametrize("drop", ["vvb", "vmeter", "vspec"])
def test_missing_input_fails(tmp_path, drop):
    with pytest.raises(RuntimeError):
        run(tmp_path, 0.90, 0.91, drop=drop)


# ------------------------------------------------------------------------------
# Drawn ports and current density
# ------------------------------------------------------------------------------

def built(path):
    if not path.exists():
        pytest.fail(f"{path} is missing: make build/gds/lna_feed.gds writes it")
    return path


def labels():
    layout = pya.Layout()
    layout.read(str(built(GDS)))
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((info.layer, info.datatype))
    return found


def test_every_port_is_labelled_once_on_metal():
    found = labels()
    assert sorted(found) == ["en", "vb", "vcc", "vdd", "vs", "vss"]
    assert all(len(places) == 1 and places[0][1] == 25 for places in found.values())


def test_supply_and_rail_on_top_metal():
    found = labels()
    assert found["vdd"] == [(134, 25)]
    assert found["vcc"] == [(134, 25)]
    assert found["vs"] == [(50, 25)]


def test_density_table_holds_the_three_stages():
    rows = [line for line in built(DENSITY).read_text().splitlines() if line and not line.startswith("#")]
    uses = [float(line.split()[-2]) for line in rows]
    assert rows and max(uses) <= 100
    drain = next(line for line in rows if line.startswith("pass drain Via1"))
    assert float(drain.split()[3]) == pytest.approx(3 * STAGE_MA, abs=0.005)
