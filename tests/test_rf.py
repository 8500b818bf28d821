# ----------------------------------------------------------------------
# test_rf.py  --  S11, K, mu, mixed-mode reduction, ac and psrr figures
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest
import skrf

from conftest import (ACTIVE_K, ACTIVE_MU, ACTIVE_S, PAD6_K, PAD6_MU,
                      embed, pad_s)
from prance import MeasureError
from prance import rf


def z11_of(gamma):
    """Input impedance with reflection coefficient gamma at 50 ohm."""
    gamma = np.asarray(gamma, dtype=complex)
    return 50 * (1 + gamma) / (1 - gamma)


# ---- S11 -------------------------------------------------------------

BAND_FREQ = np.array([1.9e9, 2.0e9, 2.4e9, 2.8e9, 2.9e9])


@pytest.mark.parametrize("in_band, worst_at", [
    ([0.3, 0.1j, -0.05], 2.0e9),      # worst on the lower edge
    ([0.05, -0.3, 0.1j], 2.4e9),      # worst inside
    ([-0.1j, 0.05, 0.3j], 2.8e9),     # worst on the upper edge
])
def test_s11_max_takes_the_worst_in_band(in_band, worst_at):
    # A far worse match out of band must not count.
    gamma = [0.9] + in_band + [-0.9]
    value, freq = rf.s11_max_db(BAND_FREQ, z11_of(gamma))
    assert value == pytest.approx(20 * math.log10(0.3), abs=1e-9)
    assert freq == worst_at


def test_s11_needs_three_points_in_band():
    with pytest.raises(MeasureError, match="2 point"):
        rf.s11_max_db(np.array([1.9e9, 2.1e9, 2.7e9, 2.9e9]),
                      z11_of([0.1, 0.1, 0.1, 0.1]))


# ---- K, mu, reduction ------------------------------------------------

def test_k_and_mu_by_hand():
    # worked out by hand in conftest.py
    assert rf.rollett_k(ACTIVE_S)[0] == pytest.approx(ACTIVE_K, rel=1e-12)
    assert rf.edwards_sinsky_mu(ACTIVE_S)[0] == pytest.approx(ACTIVE_MU,
                                                              rel=1e-12)
    assert rf.rollett_k(pad_s(0.5))[0] == pytest.approx(PAD6_K, rel=1e-12)
    assert rf.edwards_sinsky_mu(pad_s(0.5))[0] == pytest.approx(PAD6_MU,
                                                              rel=1e-12)


def test_z_to_s_with_unequal_references():
    z = np.array([[[100, 50], [50, 100]]], dtype=complex)
    # S = F (Z - R)(Z + R)^-1 F^-1 with F = diag(1 / (2 sqrt(R))).
    r = np.diag([50.0, 100.0])
    f = np.diag(1 / (2 * np.sqrt([50.0, 100.0])))
    expected = f @ (z[0] - r) @ np.linalg.inv(z[0] + r) @ np.linalg.inv(f)
    assert np.allclose(rf.z_to_s(z)[0], expected, rtol=1e-12)


def test_mixed_mode_reduction_of_a_known_network():
    # Port 1 has 50 ohm to ground. Ports 2 and 3 have 100 ohm each to
    # ground and 200 ohm between them, which gives z_dd = 100 ohm. A
    # transconductance gm drives gm * v1 into port 2 and out of port 3,
    # which gives z_d1 = 100 * gm * 50.
    gm = 0.02
    y = np.array([[1 / 50, 0, 0],
                  [-gm, 1 / 100 + 1 / 200, -1 / 200],
                  [gm, -1 / 200, 1 / 100 + 1 / 200]], dtype=complex)
    z = np.linalg.inv(y)[None]
    reduced = rf.mixed_mode_reduce(z)[0]
    assert np.allclose(reduced, [[50, 0], [5000 * gm, 100]], atol=1e-9)


def test_mixed_mode_reduction_matches_the_port_transform():
    rng = np.random.default_rng(7)
    z = rng.normal(size=(4, 3, 3)) + 1j * rng.normal(size=(4, 3, 3))
    # i = T [i1, i_d] and v_reduced = T^T v
    t = np.array([[1, 0], [0, 1], [0, -1]])
    assert np.allclose(rf.mixed_mode_reduce(z), t.T @ z @ t)


def test_stability_of_a_pad_is_reference_invariant_in_k():
    z2 = skrf.network.s2z(pad_s(0.5), 50.0)
    k_min, _, mu_min, _ = rf.stability_min(np.array([1e9]), embed(z2))
    assert k_min == pytest.approx(PAD6_K, rel=1e-9)
    assert mu_min > 1


@pytest.mark.parametrize("order", [(0, 1, 2), (1, 2, 0), (2, 0, 1)])
def test_k_min_and_mu_min_take_the_least(order):
    # active (K 0.53), 6 dB pad (K 2.13) and 3 dB pad (K 1.27), at
    # 50 ohm in and 100 ohm out
    parts = [ACTIVE_S, pad_s(0.5), pad_s(0.7)]
    s = np.concatenate([parts[i] for i in order])
    z2 = skrf.network.s2z(s, np.array([50.0, 100.0]))
    freq = np.array([1e9, 2e9, 3e9])
    k_min, k_freq, mu_min, mu_freq = rf.stability_min(freq, embed(z2))
    assert k_min == pytest.approx(ACTIVE_K, rel=1e-9)
    assert mu_min == pytest.approx(ACTIVE_MU, rel=1e-9)
    assert k_freq == mu_freq == freq[order.index(0)]


# ---- AC figures ------------------------------------------------------

def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


def ac_at(outp, outn, rfin=0.5, aux=1.5j):
    freq = np.array([2.3e9, 2.3995e9, 2.5e9])
    three = lambda v: np.array([0.0, v, 0.0], dtype=complex)
    return rf.ac_figures(freq, three(rfin), three(aux), three(outp),
                         three(outn))


def test_ac_figures_of_a_balanced_output():
    result = ac_at(2.0, -2.0)
    assert result["gain_db"] == pytest.approx(20 * math.log10(8), abs=1e-12)
    assert result["imbalance_db"] == pytest.approx(0, abs=1e-12)
    assert result["phase_error_deg"] == pytest.approx(0, abs=1e-12)
    assert result["aux_gain"] == pytest.approx(3.0, abs=1e-12)


@pytest.mark.parametrize("outp, outn", [(2.0, -1.0), (-1.0, 2.0)])
def test_imbalance_is_a_magnitude_in_both_orders(outp, outn):
    assert ac_at(outp, outn)["imbalance_db"] == pytest.approx(
        20 * math.log10(2), abs=1e-12)


@pytest.mark.parametrize("outp, outn, error", [
    (polar(1, 90), polar(1, -85), 5.0),     # ratio at +175 degrees
    (polar(1, -90), polar(1, 85), 5.0),     # ratio at -175 degrees
    (polar(1, 179), polar(1, -179), 178.0),  # nearly in phase, wrapped
])
def test_phase_error_is_wrap_safe(outp, outn, error):
    assert ac_at(outp, outn)["phase_error_deg"] == pytest.approx(
        error, abs=1e-9)


def test_swapped_outputs_flip_the_differential_sign():
    rfin, outp, outn = polar(0.5, 10), polar(2, 30), polar(1.8, -148)
    forward = rf.differential_response(rfin, outp, outn)
    swapped = rf.differential_response(rfin, outn, outp)
    assert swapped == pytest.approx(-forward, abs=1e-15)
    assert abs(forward) == pytest.approx(abs(outp - outn) / 0.5, rel=1e-12)


def test_ac_needs_the_tone_within_1_mhz():
    freq = np.array([2.3e9, 2.398e9, 2.5e9])
    ones = np.ones(3, dtype=complex)
    with pytest.raises(MeasureError, match="no frequency point within"):
        rf.ac_figures(freq, ones, ones, ones, -ones)


# ---- PSRR ------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1, 2), (1, 2, 0), (2, 0, 1)])
def test_supply_gain_takes_the_worst(order):
    values = [polar(1e-3, 30), polar(-1e-2, 200), polar(1e-4, -60)]
    freq = np.array([1e6, 1e7, 1e8])
    gain_db, at = rf.worst_db(freq, [values[i] for i in order])
    assert gain_db == pytest.approx(-40.0, abs=1e-9)
    assert at == freq[order.index(1)]
