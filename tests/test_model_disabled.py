# ==============================================================================
# test_model_disabled.py : compiled model enabled and disabled
# ==============================================================================

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

OSDI   = ROOT / "build" / "model" / "lna.osdi"
PARAMS = json.loads((ROOT / "tests" / "cases" / "model_params.json").read_text())
V_IREF = 0.9

# The model alone, fed from ideal sources: this tests its equations, not the
# macro's bench. iref is held at 0.9 V so that its current can be read.
DECK = """* model {state}
.temp {temp}
vsup   vdd    0     1.2
ven    en     0     {en}
vref   iref   0     {v_iref}
vport1 rfin   0     dc 0 ac 1 portnum 1 z0 50
vport2 rfout  0     dc 0 ac 0 portnum 2 z0 100
cdet   rfout  0     10f
nlna   rfin   rfout vdd   0     iref  en    lna_test
.model lna_test lna {card}
.control
pre_osdi {osdi}
op
let idd_ma = -1e3*i(vsup)
let iref_ua = -1e6*i(vref)
print idd_ma iref_ua
sp lin 5 120e9 160e9
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
print s21_re s21_im
.endc
.end
"""

NOISE = """* model noise {state}
.temp {temp}
vsup   vdd    0     1.2
ven    en     0     {en}
vref   iref   0     {v_iref}
vsrc   src    0     dc 0 ac 1
rsrc   src    rfin  50    noisy=0
rdet   rfout  0     100   noisy=0
cdet   rfout  0     10f
nlna   rfin   rfout vdd   0     iref  en    lna_test
.model lna_test lna {card}
.control
pre_osdi {osdi}
noise v(rfout) vsrc lin 1 140e9 140e9
setplot noise1
let onoise_nv = 1e9*onoise_spectrum
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print onoise_nv nf_db
.endc
.end
"""


def simulate(tmp_path, template, en, temp_c=27.0):
    if not OSDI.exists():
        pytest.fail(f"{OSDI} is missing; make model builds it")
    card = " ".join(f"{name}={value!r}" for name, value in PARAMS.items())
    state = "enabled" if en else "disabled"
    deck = tmp_path / f"{state}.sp"
    deck.write_text(template.format(state=state, temp=temp_c, en=1.2 if en else 0.0, v_iref=V_IREF,
                                    card=card, osdi=OSDI))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    assert "unrecognized parameter" not in text, text
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in ("idd_ma", "iref_ua", "onoise_nv", "nf_db"):
            values[words[0]] = float(words[2])
        elif len(words) == 4 and words[0].isdigit():
            values.setdefault("rows", []).append([float(word) for word in words[1:]])
    return values


def test_enabled_model_follows_its_equations(tmp_path):
    values = simulate(tmp_path, DECK, True)
    assert values["idd_ma"] == pytest.approx(1e3*PARAMS["idd_on"], rel=1e-3)
    assert values["iref_ua"] == pytest.approx(1e6*V_IREF*(PARAMS["g_iref_off"] + 1/PARAMS["r_iref"]), rel=1e-3)

    # Complex S21, so a flipped sign or a wrong phase is seen too
    rows = np.array(values["rows"])
    assert rows.shape == (5, 3)
    simulated = rows[:, 1] + 1j*rows[:, 2]
    expected = fit.s21(PARAMS, rows[:, 0])
    assert np.max(abs(simulated - expected)/abs(expected)) < 1e-3


@pytest.mark.parametrize("temp_c", [27.0, 85.0])
def test_enabled_noise_follows_its_equations(tmp_path, temp_c):
    noise = simulate(tmp_path, NOISE, True, temp_c)
    assert noise["nf_db"] == pytest.approx(fit.noise_figure_db(PARAMS, 140e9, temp_c), abs=0.01)


def test_disabled_model_gives_no_gain_and_only_its_own_noise(tmp_path):
    values = simulate(tmp_path, DECK, False)
    rows = np.array(values["rows"])
    assert np.max(20*np.log10(np.hypot(rows[:, 1], rows[:, 2]))) < -100
    assert values["idd_ma"] == pytest.approx(1e3*PARAMS["idd_off"], rel=0.01)
    assert values["iref_ua"] == pytest.approx(1e6*V_IREF*PARAMS["g_iref_off"], rel=0.01)

    # With the bias state at zero, the only noise left is the output
    # network's resistor, seen through the detector.
    freq, temp_c = 140e9, 85.0
    z_load = fit.load_impedance(freq)
    divider = abs(z_load/(fit.output_impedance(PARAMS, freq) + z_load))
    thermal = math.sqrt(4*fit.K_BOLTZ*(temp_c + 273.15)/PARAMS["r_out"])*abs(fit.network_impedance(PARAMS, freq))*divider
    disabled = simulate(tmp_path, NOISE, False, temp_c)
    enabled = simulate(tmp_path, NOISE, True, temp_c)
    assert disabled["onoise_nv"] == pytest.approx(1e9*thermal, rel=0.01)
    assert enabled["onoise_nv"] > 3*disabled["onoise_nv"]
