# ----------------------------------------------------------------------
# test_model.py  --  model equations, device groups and block files
# ----------------------------------------------------------------------
import dataclasses
import math
import os

import numpy as np
import pytest

from conftest import CASES
from prance import MeasureError
from prance import model
from prance import netlist as nl

# ---- Toy amplifier ---------------------------------------------------
# A 50 ohm source on an ideal 1:2 autotransformer, so v(aux) = 2 v(rfin)
# and Znet = [[50, 100], [100, 200]]. The CG input is matched (gm + gmb
# = 1/50 S), so v(rfin) = E/2 and ZS = 50 ohm. RCG = 300 ohm gives
# A_CG = 6. The CS stage (30 mS into 100 ohm, gate = aux) gives 3 from
# aux, so its path is 6 from rfin and the outputs balance. Followers are
# 0.9. The CG noise then cancels, and RCG alone gives F - 1 =
# RCG / (Rs (gm RCG)^2) = 1/6 at 290 K.

RS, RCG, RCS, FOLLOWER, GM_CS = 50.0, 300.0, 100.0, 0.9, 0.03
FREQ = np.array([10e6, 1e9, 2.4e9, 5e9, 10e9])


def toy(**changes):
    ones = np.ones(FREQ.size, dtype=complex)
    zero = np.zeros(FREQ.size, dtype=complex)
    z_net = np.zeros((FREQ.size, 2, 2), dtype=complex)
    z_net[:] = [[RS, 2 * RS], [2 * RS, 4 * RS]]
    blocks = model.Blocks(
        freq=FREQ, temp_k=model.T0_K,
        z_net=z_net, e_source=np.outer(ones, [1, 2]),
        e_primary=np.zeros((FREQ.size, 2), dtype=complex),
        e_secondary=np.zeros((FREQ.size, 2), dtype=complex),
        r_primary=1.0, r_secondary=1.0,
        gm_cg=1 / RS, gm_cg_stage=ones / RS, gm_cg_gate=1 / RS,
        y_cg_in=ones / RS,
        r_cg=RCG, g_cg_out=0.0, c_cg=1e-21, steer_cg=ones,
        reverse_cg=zero,
        gm_cs=[GM_CS], a_gate=[ones], y_cs_in=zero,
        r_cs=RCS, g_cs_out=0.0, c_cs=1e-21, steer_cs=ones,
        reverse_cs=zero,
        a_sfp=FOLLOWER * ones, a_sfn=FOLLOWER * ones,
        z_op=30.0 * ones, z_on=30.0 * ones,
        r_load=1.0, t_loadp=zero, t_loadn=zero,
        s_cg=1e-22 * ones, s_cs=[0 * ones],
        s_sfp=0 * ones, s_sfn=0 * ones, s_sinkp=0 * ones, s_sinkn=0 * ones,
        cascodes=[("cg", True, 0 * ones)],
        gate_resistors=[(1e30, zero, zero)],
        bias_lines=[("vbcg", 1e30, zero, 0.0)],
        stages=[model.Stage("cs", ("gate", "outcs"),
                            [("ncs", {(3, 0): 0.0})])])
    return dataclasses.replace(blocks, **changes)


TONE = 2


def test_balanced_matched_amplifier_cancels_the_cg_noise():
    blocks = toy()
    assert model.aux_step_up(blocks) == pytest.approx(2 * np.ones(5))
    assert model.cancel_ratio(blocks)[TONE] == pytest.approx(1.0)
    assert abs(model.imbalance_db(blocks)[TONE]) < 1e-9
    terms = model.noise_terms(blocks)
    assert np.all(terms["cg_channel"] < 1e-12 * terms["rcg"])


def test_stage_of_known_gm_and_load():
    capacitance = 100e-15
    blocks = toy(c_cg=capacitance, g_cg_out=1 / 3000.0)
    omega = 2 * math.pi * FREQ
    load = 1 / (1 / RCG + 1 / 3000.0 + 1j * omega * capacitance)
    assert model.a_cg(blocks) == pytest.approx(load / RS)
    assert model.a_cs(toy()) == pytest.approx(-GM_CS * RCS * np.ones(5))

    # gain from the input node: both paths of 0.9 x 6
    gain = model.differential_gain(toy())[TONE]
    assert abs(gain) == pytest.approx(2 * FOLLOWER * RCG / RS)


def test_cs_gain_error_gives_the_predicted_canceling_error():
    for scale in (0.9, 1.1):
        ratio = model.cancel_ratio(toy(), scale)[TONE]
        assert 20 * math.log10(abs(ratio)) == \
            pytest.approx(20 * math.log10(scale))


def test_load_noise_matches_the_budget_expression():
    # F - 1 = (RCG + RCS) / (Rs (gm RCG)^2), each path's gain being gm RCG
    blocks = toy(s_cg=0 * np.ones(5))
    factor = model.noise_factor(blocks)[TONE]
    assert factor - 1 == pytest.approx((RCG + RCS) / (RS * (RCG / RS) ** 2))


def test_added_noise_scales_with_temperature_but_the_source_does_not():
    cold = model.noise_factor(toy(s_cg=0 * np.ones(5)))[TONE] - 1
    hot = model.noise_factor(toy(s_cg=0 * np.ones(5),
                                 temp_k=358.0))[TONE] - 1
    assert hot / cold == pytest.approx(358.0 / model.T0_K)


def test_a_steering_fraction_of_one_quarter_steps_the_gain_by_12_04_db():
    quarter = 0.25 * np.ones(5)
    high = abs(model.differential_gain(toy())[TONE])
    low = abs(model.differential_gain(toy(steer_cg=quarter,
                                          steer_cs=quarter))[TONE])
    assert 20 * math.log10(high / low) == pytest.approx(12.04, abs=0.005)


# With k of N equal units to the load the load current carries
# k(N - k)/N of one unit's channel noise.
@pytest.mark.parametrize("units, to_load", [(4, 1), (4, 3), (7, 1)])
def test_partition_noise_of_a_split_cascode(units, to_load):
    unit = 1e-23 * np.ones(5)
    steer = to_load / units * np.ones(5)
    blocks = toy(steer_cg=steer, s_cg=0 * np.ones(5),
                 cascodes=[("cg", True, to_load * unit),
                           ("cg", False, (units - to_load) * unit)])
    expected = unit * to_load * (units - to_load) / units \
        * (RCG * FOLLOWER) ** 2
    assert model.noise_terms(blocks)["cascodes"] == pytest.approx(expected)


def test_gate_resistor_noise_adds_in_either_order():
    first = (1e3, 2.0 * np.ones(5), np.zeros(5))
    second = (4e3, 1.0 * np.ones(5), np.zeros(5))
    gms = [GM_CS, 0.01]
    both = model.noise_terms(toy(gm_cs=gms, a_gate=[np.ones(5)] * 2,
                                 s_cs=[0 * np.ones(5)] * 2,
                                 gate_resistors=[first, second]))
    swapped = model.noise_terms(toy(gm_cs=gms[::-1],
                                    a_gate=[np.ones(5)] * 2,
                                    s_cs=[0 * np.ones(5)] * 2,
                                    gate_resistors=[second, first]))
    kt4 = 4 * model.BOLTZMANN * model.T0_K
    expected = kt4 * (GM_CS ** 2 * 4.0 / 1e3 + 0.01 ** 2 * 1.0 / 4e3) \
        * (RCS * FOLLOWER) ** 2
    assert both["gate_resistor"][TONE] == pytest.approx(expected)
    assert swapped["gate_resistor"][TONE] == pytest.approx(expected)


# ---- Distortion ------------------------------------------------------

def square_law_cg(k_square, resistance):
    """The CG device alone, a square-law device degenerated by the
    source resistance: the CS path, the followers' loss and the
    aux side are taken out."""
    z_net = np.zeros((FREQ.size, 2, 2), dtype=complex)
    z_net[:] = [[resistance, 0], [0, 1.0]]
    ones = np.ones(FREQ.size, dtype=complex)
    return toy(z_net=z_net, e_source=np.outer(ones, [1, 0]),
               gm_cs=[0.0], a_sfp=ones, a_sfn=ones,
               stages=[model.Stage("cg", ("rfin", "outcg"),
                                   [("rfin", {(2, 0): k_square}),
                                    ("ncg", {(2, 0): -k_square})])])


def test_iip3_of_a_degenerated_square_law_device():
    # i = K u^2 about Vov with u = x - R i: a1 = g/(1 + gR),
    # a2 = K/(1 + gR)^3, a3 = -2 K^2 R/(1 + gR)^5, so the intercept EMF
    # is E^2 = (4/3) a1/|a3| = (2/3) g (1 + gR)^4 / (K^2 R).
    gm, k_square = 1 / RS, 0.05
    blocks = square_law_cg(k_square, RS)
    figures = model.intercepts(blocks)
    loop = 1 + gm * RS
    emf_ip3 = math.sqrt(2 / 3 * gm * loop ** 4 / (k_square ** 2 * RS))
    assert figures["iip3_dbm"] == pytest.approx(
        model.available_dbm(emf_ip3), abs=0.01)

    # second order: E = a1/a2 = g (1 + gR)^2 / K
    emf_ip2 = gm * loop ** 2 / k_square
    assert figures["iip2_diff_dbm"] == pytest.approx(
        model.available_dbm(emf_ip2), abs=0.01)
    assert figures["iip2_sum_dbm"] == pytest.approx(
        model.available_dbm(emf_ip2), abs=0.01)

    # four times K is 12 dB lower at IIP3, 12 dB lower at IIP2
    stronger = model.intercepts(square_law_cg(4 * k_square, RS))
    assert figures["iip3_dbm"] - stronger["iip3_dbm"] == \
        pytest.approx(12.04, abs=0.01)


def cubic_cs(cubic):
    # a faint square term keeps the second-order products finite; with
    # nothing fed back it adds no third order
    return toy(stages=[model.Stage("cs", ("gate", "outcs"),
                                   [("ncs", {(2, 0): 1e-9,
                                             (3, 0): cubic})])])


def test_iip3_of_a_cubic_cs_stage_and_its_compression():
    # gate = E, both paths give gm RCS 0.9 E, the CS cubic gives
    # (3/4) c3 RCS 0.9 E^3, so E^2 = (8/3) gm / |c3|.
    cubic = 0.2
    figures = model.intercepts(cubic_cs(cubic))
    emf = math.sqrt(8 / 3 * GM_CS / cubic)
    assert figures["iip3_dbm"] == pytest.approx(model.available_dbm(emf),
                                                abs=0.01)

    # The CS current is -gm vgate + c3 vgate^3 through the cascode, so a
    # positive c3 opposes the signal and compresses 9.64 dB under IIP3.
    assert model.compression_dbm(cubic_cs(cubic)) == pytest.approx(
        figures["iip3_dbm"] - 9.64, abs=0.02)
    assert model.compression_dbm(cubic_cs(-cubic)) is None


def test_a_charge_gives_a_current_that_grows_with_frequency():
    def with_charge(q2):
        return toy(stages=[model.Stage("outcs charge", ("outcs", "outcs"),
                                       [("outcs", {(2, 0): q2})],
                                       charge=True)])
    figures = model.intercepts(with_charge(1e-13))
    # the sum frequency is 481 times the difference
    assert figures["iip2_diff_dbm"] - figures["iip2_sum_dbm"] == \
        pytest.approx(20 * math.log10(4.81e9 / 10e6), abs=0.05)


# ---- Stage sweeps ----------------------------------------------------

def test_stage_fit_of_a_known_polynomial():
    x, y = np.meshgrid(np.linspace(-0.02, 0.02, 11),
                       np.linspace(-0.1, 0.1, 11))
    x, y = x.ravel() + 0.5, y.ravel() + 1.2
    u, v = x - 0.5, y - 1.2
    current = 1e-3 + 0.02 * u + 0.3 * u ** 2 - 4.0 * u ** 3 \
        + 0.01 * u * v - 0.002 * v ** 3
    coefficients = model.fit_stage(x, y, current, 0.5, 1.2)
    assert coefficients[(2, 0)] == pytest.approx(0.3, rel=1e-6)
    assert coefficients[(3, 0)] == pytest.approx(-4.0, rel=1e-6)
    assert coefficients[(1, 1)] == pytest.approx(0.01, rel=1e-6)
    assert coefficients[(0, 3)] == pytest.approx(-0.002, rel=1e-6)
    with pytest.raises(MeasureError, match="too few"):
        model.fit_stage(x[:10], y[:10], current[:10], 0.5, 1.2)


def test_a_point_off_the_curve_is_dropped_and_many_fail():
    x = np.linspace(0.0, 0.02, 11)
    line = 1e-3 + 0.03 * x - 2.0 * x ** 3
    stepped = line.copy()
    stepped[4] += 8e-6
    assert model.smooth_points(x, line).all()
    kept = model.smooth_points(x, stepped)
    assert list(np.flatnonzero(~kept)) == [4]

    noisy = line + 8e-6 * np.array([0, 1, 0, -1, 0, 1, 0, -1, 0, 1, 0])
    with pytest.raises(MeasureError, match="too many points"):
        model.smooth_points(x, noisy)


def test_missing_or_bad_block_figures_fail():
    nan = np.full(5, np.nan)
    with pytest.raises(MeasureError, match="steer_cg"):
        model.check_blocks(toy(steer_cg=nan))
    with pytest.raises(MeasureError, match="gm_cs is empty"):
        model.check_blocks(toy(gm_cs=[], a_gate=[], s_cs=[]))
    with pytest.raises(MeasureError, match="gate groups"):
        model.check_blocks(toy(gm_cs=[GM_CS, GM_CS]))
    with pytest.raises(MeasureError, match="r_cg must be positive"):
        model.check_blocks(toy(r_cg=-1.0))
    with pytest.raises(MeasureError, match="no coefficients"):
        model.check_blocks(toy(stages=[model.Stage("cs", ("gate", "outcs"),
                                                   [("ncs", {})])]))
    with pytest.raises(MeasureError, match="stages is empty"):
        model.check_blocks(toy(stages=[]))
    with pytest.raises(MeasureError, match="zero"):
        model.intercepts(cubic_cs(0.0))


def test_block_files_must_be_there(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        model.transistor_noise_figure(str(tmp_path), 300.0)
    with pytest.raises(MeasureError, match="file not found"):
        model.read_stage(str(tmp_path), "cs", {"vfgate": 0.0,
                                               "vfoutcs": 1.4})
    (tmp_path / "transistor_noise.txt").write_text(
        " frequency onoise_spectrum\n 2.4e9 garbled\n")
    with pytest.raises(MeasureError, match="not a number"):
        model.transistor_noise_figure(str(tmp_path), 300.0)


def test_missing_environment_fails():
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        model.simulate({"SIGNOFF_DIR": "/tmp"})


# ---- Device groups ---------------------------------------------------

def groups_of(case):
    devices = nl.flatten(nl.read_netlist(os.path.join(CASES, case),
                                         title=False), top="prance_lna")
    return model.find_groups(devices), devices


def paths(groups):
    return {key: sorted(device.path for device in group.devices)
            for key, group in groups.items()}


def test_groups_are_found_by_their_nets():
    (groups, nets), _ = groups_of("model_groups.spice")
    assert paths(groups) == {
        "cg": ["x1", "x2"], "cg_vbcas": ["x3"], "cs_vbcas": ["x6"],
        "cs0": ["x5"], "sfp": ["x7"], "sfn": ["x8"],
        "sinkp": ["x9"], "sinkn": ["x10"]}
    assert nets == {"cg_drain": "xcg_ncg", "cg_vbcas_drain": "outcg",
                    "cs_drain": "xcs_ncs", "cs_vbcas_drain": "outcs",
                    "cs_gates": ["xcs_ng"]}
    assert groups["cg"].scale == pytest.approx(2.0)


def test_bias_filters_are_found_by_their_nets():
    _, devices = groups_of("model_groups.spice")
    filters = model.find_bias_filters(devices)
    assert {line: device.path for line, device in filters.items()} == {
        "vbcg": "x12", "vbcas": "x13", "vbsf": "x15"}


def test_split_cs_gates_and_steered_cascodes_are_found():
    (groups, nets), devices = groups_of("model_groups_split.spice")
    found = paths(groups)
    assert {key: found[key] for key in
            ("cg_vbcas", "cg_vbsw", "cg_vbdump", "cs_vbcas", "cs_vbsw",
             "cs_vbdump", "cs0", "cs1")} == {
        "cg_vbcas": ["x2"], "cg_vbsw": ["x3"], "cg_vbdump": ["x4"],
        "cs_vbcas": ["x7"], "cs_vbsw": ["x8"], "cs_vbdump": ["x9"],
        "cs0": ["x5"], "cs1": ["x6"]}
    assert nets["cg_vbdump_drain"] == "dump"
    assert nets["cs_vbsw_drain"] == "outcs"
    assert nets["cs_gates"] == ["xcs_nga", "xcs_ngb"]
    resistors = [model.find_gate_resistor(devices, gate).path
                 for gate in nets["cs_gates"]]
    assert resistors == ["x14", "x15"]
    with pytest.raises(MeasureError, match="resistor on the CS gate"):
        model.find_gate_resistor(devices, "xcs_ncs")


def test_load_current_counts_the_load_units_only():
    (groups, _), _ = groups_of("model_groups_split.spice")
    op = {"cg_vbcas_id": 5e-4, "cg_vbsw_id": -1.5e-3, "cg_vbdump_id": 1.0}
    assert model.load_current(op, groups, "cg") == pytest.approx(2e-3)
    with pytest.raises(MeasureError, match="no DC current"):
        model.load_current({"cg_vbcas_id": 0.0, "cg_vbsw_id": 0.0},
                           groups, "cg")


def test_a_missing_group_fails():
    with pytest.raises(MeasureError, match="outn follower"):
        groups_of("model_groups_no_follower.spice")


# An extracted finger may list its drain and source the other way round.
@pytest.mark.parametrize("vgs, vds, vbs, expected", [
    (0.9, 0.4, -0.1, (0.9, 0.4, -0.1)),
    (0.5, -0.4, -0.5, (0.9, 0.4, -0.1))])
def test_bias_is_oriented_to_a_positive_vds(vgs, vds, vbs, expected):
    op = {"cs_vgs": vgs, "cs_vds": vds, "cs_vbs": vbs}
    assert model.oriented_bias(op, "cs") == pytest.approx(expected)
