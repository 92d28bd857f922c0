# ==============================================================================
# test_measures.py : bench measurements against known answers
# ==============================================================================
"""The measurement snippets of benches/measure/ on circuits with known answers.

Each case deck in tests/cases is filled in and run by ngspice, and the
figure that the snippet prints is compared with the answer worked by hand.
"""

import math

import numpy as np
import pytest

from casedeck import run_case as run

BOLTZMANN = 1.380649e-23


def pi_attenuator_mu(shunt, series, z0=50.0):
    y = np.array([[1 / shunt + 1 / series, -1 / series], [-1 / series, 1 / shunt + 1 / series]])
    return two_port_mu(y, z0)


def two_port_mu(y, z0=50.0):
    eye = np.eye(2)
    s = (eye - z0 * y) @ np.linalg.inv(eye + z0 * y)
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def ladder_s(frequency, series_block, shunt_load, shunt=150.48, series=37.352, z0=50.0):
    """S of a DC block, a pi attenuator and a shunt capacitor in cascade, one row per frequency."""
    rows = []
    for omega in 2 * np.pi * np.asarray(frequency):
        chain = np.eye(2, dtype=complex)
        for a, b, c in ((1, 1 / (1j * omega * series_block), 0), (1, 0, 1 / shunt), (1, series, 0),
                        (1, 0, 1 / shunt + 1j * omega * shunt_load)):
            chain = chain @ np.array([[a, b], [c, 1]])
        (a, b), (c, d) = chain
        total = a + b / z0 + c * z0 + d
        rows.append([(a + b / z0 - c * z0 - d) / total, 2 * (a * d - b * c) / total, 2 / total,
                     (-a + b / z0 - c * z0 + d) / total])
    return np.array(rows)


def s_mu(s):
    s11, s12, s21, s22 = s.T
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


# ------------------------------------------------------------------------------
# mu
# ------------------------------------------------------------------------------

def test_mu_of_matched_attenuator_is_its_loss(tmp_path):
    figures = run("mu_attenuator.sp", tmp_path, ANALYSIS="sp lin 5 1e9 5e9")
    assert figures["mu_min"] == pytest.approx(10 ** 0.6, rel=2e-3)
    assert figures["mu_min"] == pytest.approx(pi_attenuator_mu(150.48, 37.352), rel=1e-6)


def test_mu_below_one_for_negative_output_resistance(tmp_path):
    figures = run("mu_negative.sp", tmp_path)
    y = np.array([[1 / 10, -1 / 10], [-1 / 10, 1 / 10 - 1 / 200]])
    assert figures["mu_min"] == pytest.approx(two_port_mu(y), rel=1e-6)
    assert figures["mu_min"] < 1


def test_mu_without_s_parameters_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run("mu_attenuator.sp", tmp_path, ANALYSIS="ac lin 5 1e9 5e9")


# ------------------------------------------------------------------------------
# mu inside the band
# ------------------------------------------------------------------------------

SP_SWEEP = "sp lin 300 1e9 300e9"
SWEEP = np.linspace(1e9, 300e9, 300)


def band_case(tmp_path, block, load, reverse=False, analysis=SP_SWEEP):
    ports = ("p2", "p1") if reverse else ("p1", "p2")
    return run("mu_band.sp", tmp_path, PORT_A=ports[0], PORT_B=ports[1], CBLOCK=block, CLOAD=load,
               ANALYSIS=analysis)


def test_mu_band_of_matched_attenuator_is_its_loss(tmp_path):
    # A lossless element at port 1 leaves mu alone, so it stays 1/|S21|^2.
    figures = band_case(tmp_path, "40f", "1a")
    assert figures["mu_band_min"] == pytest.approx(10 ** 0.6, rel=2e-3)
    assert 20 <= figures["mu_band_f_ghz"] <= 300


@pytest.mark.parametrize("reverse, edge_ghz", [(False, 212.0), (True, 20.0)])
def test_mu_band_min_lies_at_the_worse_band_edge(tmp_path, reverse, edge_ghz):
    # The block makes S11 cross 0.9 near 20 GHz and the load makes S22 cross
    # near 212 GHz.  Reversed, mu falls towards the low edge, not the high one.
    s = ladder_s(SWEEP, 40e-15, 60e-15)
    if reverse:
        s = s[:, ::-1]
    mu = s_mu(s)
    inside = (abs(s[:, 0]) < 0.9) & (abs(s[:, 3]) < 0.9)
    assert SWEEP[inside][[0, -1]] / 1e9 == pytest.approx([20.0, 212.0])

    figures = band_case(tmp_path, "40f", "60f", reverse)
    assert figures["mu_band_min"] == pytest.approx(mu[inside].min(), rel=1e-5)
    assert figures["mu_band_f_ghz"] == pytest.approx(edge_ghz)
    assert figures["mu_band_min"] > figures["mu_min"] + 0.03
    assert figures["mu_min"] == pytest.approx(mu.min(), rel=1e-5)


def test_mu_band_without_a_point_inside_fails(tmp_path):
    with pytest.raises(RuntimeError, match="under 0.9"):
        band_case(tmp_path, "1f", "60f")


def test_mu_band_without_s_parameters_fails(tmp_path):
    with pytest.raises(RuntimeError):
        band_case(tmp_path, "40f", "60f", analysis="ac lin 300 1e9 300e9")


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("celsius", [16.85, 85.0, -20.0])
def test_nf_of_matched_attenuator(tmp_path, celsius):
    # A matched attenuator of loss L at temperature T has F = 1 + (L - 1) T / 290 K.
    loss = 10 ** 0.3
    expected = 10 * math.log10(1 + (loss - 1) * (celsius + 273.15) / 290)
    figures = run("nf_attenuator.sp", tmp_path, TEMPERATURE=celsius)
    assert figures["nf_140_db"] == pytest.approx(expected, abs=0.02)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tail", [0.05, -0.05])
def test_settle_error_of_known_tail(tmp_path, tail):
    figures = run("settle_step.sp", tmp_path, TAIL=tail, SPIKE=0, STOP="1.1u")
    assert figures["settle_error_pct"] == pytest.approx(5 * math.exp(-2.5), rel=0.03)
    assert figures["pdc_mw"] == pytest.approx(2.4, rel=1e-3)


def test_settle_error_sees_a_late_spike(tmp_path):
    figures = run("settle_step.sp", tmp_path, TAIL=0.05, SPIKE=0.03, STOP="1.1u")
    assert figures["settle_error_pct"] == pytest.approx(3.0, rel=0.01)


def test_settle_with_short_run_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run("settle_step.sp", tmp_path, TAIL=0.05, SPIKE=0, STOP="0.5u")


# ------------------------------------------------------------------------------
# Kick decay
# ------------------------------------------------------------------------------

def test_decay_of_damped_ring(tmp_path):
    figures = run("decay_ring.sp", tmp_path, TAU="1n")
    assert figures["kick_decay"] == pytest.approx(math.exp(-2.9), rel=0.03)


def test_decay_of_undamped_ring_is_one(tmp_path):
    figures = run("decay_ring.sp", tmp_path, TAU="1")
    assert figures["kick_decay"] == pytest.approx(1.0, rel=0.01)


def test_decay_of_growing_ring_exceeds_one(tmp_path):
    figures = run("decay_ring.sp", tmp_path, TAU="-2n")
    assert figures["kick_decay"] == pytest.approx(math.exp(3.0 / 2), rel=0.03)
