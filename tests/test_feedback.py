# ==============================================================================
# test_feedback.py : stage figures and feedback embedding of design/feedback.py
# ==============================================================================

import numpy as np
import pytest

OMEGA = 2 * np.pi * 140e9


@pytest.fixture(scope="module")
def fb(request):
    with pytest.MonkeyPatch.context() as patch:
        patch.syspath_prepend(str(request.path.parents[1] / "design"))
        import feedback
    return feedback


def two_port(s11, s21, s12, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


def hybrid_pi(g_in=1 / 100, g_out=1 / 400, gm=0.05, c_pi=20e-15, c_mu=2e-15):
    """Admittances of base, collector and emitter to ground of a floating hybrid-pi device."""
    y = np.array([[g_in + 1j * OMEGA * (c_pi + c_mu), -1j * OMEGA * c_mu],
                  [gm - 1j * OMEGA * c_mu, g_out + 1j * OMEGA * c_mu]])
    full = np.zeros((3, 3), dtype=complex)
    full[:2, :2] = y
    full[:2, 2] = -y.sum(axis=1)
    full[2, :2] = -y.sum(axis=0)
    full[2, 2] = y.sum()
    return y[None], full[None]


def figures_of(fb, y):
    k, gain, kind, u, gmax = fb.figures(fb.y_to_s(y))
    return k[0], gain[0], kind[0], u[0], gmax[0]


# ------------------------------------------------------------------------------
# Stage figures
# ------------------------------------------------------------------------------

def test_unilateral_two_port(fb):
    k, gain, kind, u, gmax = fb.figures(two_port(0.5, 3.0, 0, 0.6))
    assert u[0] == pytest.approx(18.75, rel=1e-12)
    assert gain[0] == pytest.approx(18.75, rel=1e-12) and kind[0] == "MAG"
    assert gmax[0] == pytest.approx(72.9863, rel=1e-5)
    assert np.isinf(k[0])


@pytest.mark.parametrize("forward, reverse, mag", [(2.0, 0.1, 4.0), (0.1, 2.0, 0.01)])
def test_matched_bilateral_two_port(fb, forward, reverse, mag):
    # K = (1 + 0.04)/0.4 = 2.6 and MAG = |S21/S12| (2.6 - 2.4), so a swapped port shows.
    k, gain, kind, u, gmax = fb.figures(two_port(0, forward, reverse, 0))
    assert k[0] == pytest.approx(2.6, rel=1e-12)
    assert gain[0] == pytest.approx(mag, rel=1e-12) and kind[0] == "MAG"
    assert u[0] == pytest.approx(3.61 / 0.64, rel=1e-12)


def test_potentially_unstable_two_port_gives_msg(fb):
    k, gain, kind, _, _ = fb.figures(two_port(0.8, 3.0, 0.1, 0.8))
    assert k[0] < 1
    assert gain[0] == pytest.approx(30.0, rel=1e-12) and kind[0] == "MSG"


def test_gmax_of_known_u(fb):
    assert fb.gmax([1.0, 2.0])[0] == pytest.approx(1.0)
    assert fb.gmax([1.0, 2.0])[1] == pytest.approx(3 + 2 * np.sqrt(2), rel=1e-12)
    assert np.isnan(fb.gmax(0.5))


def test_stable_from(fb):
    frequency = np.arange(100, 161) * 1e9
    k = np.where(frequency < 120e9, 0.9, 1.1)
    assert fb.stable_from(frequency, k) == 120e9
    assert fb.stable_from(frequency, np.where(frequency == 110e9, 0.99, 1.1)) == 111e9
    assert fb.stable_from(frequency, np.full(len(frequency), 1.2)) == 100e9
    assert np.isnan(fb.stable_from(frequency, np.where(frequency == 155e9, 0.99, 1.1)))


def test_self_resonance_estimate(fb):
    assert fb.self_resonance(857e-12) == pytest.approx(17.50e9, rel=1e-3)


# ------------------------------------------------------------------------------
# Embedding
# ------------------------------------------------------------------------------

def test_inductor_carries_loss_and_block(fb):
    # 100 pH at 140 GHz: j87.96 ohm with 87.96/15 ohm, and the 1 pF block -j1.137 with 1.137/15 ohm
    z = fb.impedance("l_bc", 100e-12, OMEGA)
    assert z == pytest.approx(5.94010 + 86.8278j, rel=1e-5)
    assert fb.impedance("l_e", 100e-12, OMEGA) == pytest.approx(5.86431 + 87.9646j, rel=1e-5)


def test_shorted_emitter_gives_the_device(fb):
    y, full = hybrid_pi()
    assert fb.embed(full, np.array([OMEGA]), {}) == pytest.approx(y, rel=1e-12)
    assert figures_of(fb, y)[3] == pytest.approx(25.0, rel=1e-9)


def test_emitter_element_is_series_feedback(fb):
    y, full = hybrid_pi()
    z_e = fb.impedance("l_e", 20e-12, OMEGA)
    expected = np.linalg.inv(np.linalg.inv(y[0]) + z_e * np.ones((2, 2)))
    assert fb.embed(full, np.array([OMEGA]), {"l_e": 20e-12})[0] == pytest.approx(expected, rel=1e-12)


def test_base_collector_element_is_shunt_feedback(fb):
    y, full = hybrid_pi()
    y_c = 1 / fb.impedance("c_bc", 3e-15, OMEGA)
    expected = y[0] + y_c * np.array([[1, -1], [-1, 1]])
    assert fb.embed(full, np.array([OMEGA]), {"c_bc": 3e-15})[0] == pytest.approx(expected, rel=1e-12)


def test_inductor_neutralizes_c_mu(fb):
    # Resonating C_mu and the block with a lossless inductor leaves a unilateral
    # device, whose MAG is its U: gm^2/(4 g_in g_out) = 25.
    y, full = hybrid_pi()
    inductance = (1 / 2e-15 + 1 / fb.BLOCK) / OMEGA ** 2
    embedded = fb.embed(full, np.array([OMEGA]), {"l_bc": inductance}, quality=np.inf)
    assert abs(embedded[0, 0, 1]) < 1e-12
    _, gain, kind, u, _ = figures_of(fb, embedded)
    assert gain == pytest.approx(25.0, rel=1e-9) and kind == "MAG"
    assert u == pytest.approx(25.0, rel=1e-9)


@pytest.mark.parametrize("elements", [{"c_bc": 3e-15, "c_e": 50e-15}, {"l_bc": 300e-12, "l_e": 10e-12}])
def test_lossless_embedding_keeps_u(fb, elements):
    _, full = hybrid_pi()
    lossless = fb.embed(full, np.array([OMEGA]), elements, quality=np.inf)
    lossy = fb.embed(full, np.array([OMEGA]), elements)
    assert figures_of(fb, lossless)[3] == pytest.approx(25.0, rel=1e-9)
    assert abs(figures_of(fb, lossy)[3] - 25.0) > 0.01


# ------------------------------------------------------------------------------
# Search rules
# ------------------------------------------------------------------------------

CLEAN, LOW_OUTSIDE, LOW_AT_ONE_CORNER = 1e-10, 2e-10, 3e-10


def fake_search(fb, monkeypatch, order):
    """Three l_bc values: a clean one, a better one with K under the bare stage's
    at 100 GHz, and the best with K of 1.04 at 125 GHz at slow_cold only."""
    frequency = np.array([100e9, 125e9, 140e9, 155e9])
    stages = {corner: (frequency, None) for corner in fb.CORNERS}

    def evaluate(stages, elements):
        result = {}
        for corner in fb.CORNERS:
            value = elements["l_bc"]
            k = np.array([1.3, 1.2, 1.2, 1.2])
            if value == LOW_OUTSIDE:
                k[0] = 0.5
            if value == LOW_AT_ONE_CORNER and corner == "slow_cold":
                k[1] = 1.04
            gain = {CLEAN: 2.0, LOW_OUTSIDE: 2.5, LOW_AT_ONE_CORNER: 3.0}[value]
            kinds = np.where(k > 1, "MAG", "MSG")
            result[corner] = (k, np.full(4, gain), kinds, np.full(4, 9.0), np.full(4, 9.0))
        return result

    monkeypatch.setattr(fb, "evaluate", evaluate)
    monkeypatch.setattr(fb, "GRIDS", {"l_bc": list(order)})
    monkeypatch.setattr(fb, "TOPOLOGIES", [("l_bc",)])
    bare = {corner: (np.array([1.0, 1.0, 1.0, 1.0]), np.full(4, 2.0)) for corner in fb.CORNERS}
    return fb.search(stages, bare)


@pytest.mark.parametrize("order", [(CLEAN, LOW_OUTSIDE, LOW_AT_ONE_CORNER), (LOW_AT_ONE_CORNER, LOW_OUTSIDE, CLEAN),
                                   (LOW_OUTSIDE, LOW_AT_ONE_CORNER, CLEAN)])
def test_search_rules(fb, monkeypatch, order):
    best, above_bare = fake_search(fb, monkeypatch, order)
    assert sorted(elements["l_bc"] for elements in above_bare) == [LOW_OUTSIDE]
    assert best[("l_bc",), "band"] == (2.5, {"l_bc": LOW_OUTSIDE})
    assert best[("l_bc",), "never_below_bare"] == (2.0, {"l_bc": CLEAN})


def test_chosen_for_cascade_takes_best_and_best_single(fb):
    best = {(("l_bc", "c_e"), "band"): (7.0, {}), (("l_bc",), "band"): (5.0, {}), (("l_e",), "band"): (6.0, {}),
            (("l_bc",), "never_below_bare"): (4.0, {})}
    assert fb.chosen_for_cascade(best) == [(("l_bc", "c_e"), "band"), (("l_e",), "band"), (("l_bc",), "never_below_bare")]
    best[("l_bc",), "band"] = (6.5, {})
    assert fb.chosen_for_cascade(best)[1] == (("l_bc",), "band")


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_stage_file_reads_back(fb, tmp_path):
    frequency = np.array([125e9, 140e9, 155e9])
    stage1 = np.arange(27).reshape(3, 9) * (0.01 - 0.02j)
    stage2 = np.arange(12).reshape(3, 2, 2) * (0.03 + 0.01j)
    fb.write_stage_file(tmp_path / "ports.txt", frequency, stage1, stage2)
    read_frequency, vectors = fb.read_vectors(tmp_path / "ports.txt", 13)
    assert read_frequency == pytest.approx(frequency)
    assert vectors[:, :9] == pytest.approx(stage1)
    assert vectors[:, 9:].reshape(-1, 2, 2) == pytest.approx(stage2)


@pytest.mark.parametrize("text", [
    "",
    "1e9 0.1 0.2\n2e9 0.1 0.2\n",
    "1e9 0.1 0.2 1e9 0.3\n2e9 0.1 0.2 2e9 0.3\n",
    "1e9 0.1 0.2 1e9 0.3 x\n2e9 0.1 0.2 2e9 0.3 0.4\n",
    "1e9 0.1 0.2 1e9 0.3 0.4\n2e9 0.1 0.2 3e9 0.3 0.4\n",
    "1e9 0.1 0.2 1e9 0.3 nan\n2e9 0.1 0.2 2e9 0.3 0.4\n",
])
def test_garbled_port_data_fails(fb, tmp_path, text):
    path = tmp_path / "ports.txt"
    path.write_text(text)
    with pytest.raises(SystemExit):
        fb.read_vectors(path, 2)


def test_missing_port_data_fails(fb, tmp_path):
    with pytest.raises(SystemExit):
        fb.read_vectors(tmp_path / "none.txt", 13)


def test_deck_gets_sweep_and_emitter_port(fb):
    text = fb.DECK.read_text()
    deck = fb.ports_deck(text, "tt", "core.spice", True)
    assert fb.SWEEP[1] in deck and fb.SWEEP[0] not in deck
    assert "portnum 6" in deck and "wrdata stage2_ports.txt s_4_4" in deck
    assert "portnum 6" not in fb.ports_deck(text, "tt", "core.spice", False)


@pytest.mark.parametrize("old", ["sp lin 41 100e9 200e9", "le2    e2     ne2   {lepath}"])
def test_deck_without_expected_line_fails(fb, old):
    text = fb.DECK.read_text().replace(old, "* gone")
    with pytest.raises(SystemExit):
        fb.ports_deck(text, "tt", "core.spice", True)
