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
# A matched CG stage (gm + gmb = 1/50 S) with RCG = 300 ohm, a CS path of
# the same gain, followers of 0.9 and no cascode loss. The source and
# the CG input each load rfin with 50 ohm, so ZIN = 25 ohm, h_in = 0.5
# and ZS = 50 ohm. The CG noise then cancels exactly, and RCG alone
# gives F - 1 = RCG / (Rs (gm RCG)^2) = 1/6 at 290 K.

RCG, RCS, FOLLOWER, GAIN = 300.0, 100.0, 0.9, 6.0


def toy(**changes):
    freq = np.array([1.0e9, 2.4e9])
    ones = np.ones_like(freq, dtype=complex)
    zero = np.zeros_like(freq, dtype=complex)
    blocks = model.Blocks(
        freq=freq, temp_k=model.T0_K,
        h_in=0.5 * ones, a_cg=GAIN * ones, a_cs=-GAIN * ones,
        a_gate=2.0 * ones, a_sfp=FOLLOWER * ones, a_sfn=FOLLOWER * ones,
        z_in=25.0 * ones, z_cg=RCG * ones, z_cs=RCS * ones,
        z_op=30.0 * ones, z_on=30.0 * ones,
        g_cg=1 / 50.0, r_cg=RCG, r_cs=1e30,
        s_cg=1e-22, s_cs=0.0, s_cg_cascode=0.0, s_cs_cascode=0.0,
        s_sfp=0.0, s_sfn=0.0, s_sinkp=0.0, s_sinkn=0.0,
        t_cg_drain=RCG * FOLLOWER * ones, t_cs_drain=-RCS * FOLLOWER * ones,
        r_primary=0.0, t_primary=zero, r_secondary=0.0, t_secondary=zero,
        gate_resistors=[(1e30, zero)], bias_lines=[(1e30, zero)],
        r_load=1.0, t_loadp=zero, t_loadn=zero,
        b2_cg=0.0, b3_cg=0.0, d2_cs=0.0, d3_cs=0.0, f3_sfp=0.0, f3_sfn=0.0)
    return dataclasses.replace(blocks, **changes)


def test_balanced_matched_amplifier_cancels_the_cg_noise():
    blocks = toy()
    assert model.cancel_ratio(blocks) == pytest.approx([1, 1])
    assert model.noise_terms(blocks)["cg_channel"] == pytest.approx([0, 0])
    assert model.noise_shares(blocks, 1)["cg_channel"] == \
        pytest.approx(0.0, abs=1e-12)


def test_cs_gain_error_gives_the_predicted_canceling_error():
    blocks = toy()
    for scale in (0.9, 1.1):
        ratio = model.cancel_ratio(blocks, scale)[1]
        assert 20 * math.log10(abs(ratio)) == \
            pytest.approx(20 * math.log10(scale))
    # The CG noise left at the output is the CS path's excess over the
    # canceling gain: 10% of the CS path's half of the gain.
    residual = model.from_rfin(blocks, 1.1)[1] - blocks.t_cg_drain[1]
    assert abs(residual) == pytest.approx(25 * 0.1 * FOLLOWER * GAIN)


def test_load_noise_matches_the_budget_expression():
    blocks = toy(s_cg=0.0)
    expected = RCG / (50.0 * (RCG / 50.0) ** 2)
    assert model.noise_factor(blocks)[1] - 1 == pytest.approx(expected)
    assert model.noise_figure_db(blocks)[1] == \
        pytest.approx(10 * math.log10(1 + expected))


def test_added_noise_scales_with_temperature_but_the_source_does_not():
    cold = toy(s_cg=0.0)
    hot = toy(s_cg=0.0, temp_k=2 * model.T0_K)
    assert model.noise_factor(hot)[1] - 1 == \
        pytest.approx(2 * (model.noise_factor(cold)[1] - 1))


def test_noiseless_amplifier_has_a_noise_figure_of_zero():
    blocks = toy(s_cg=0.0, r_cg=1e30)
    assert model.noise_figure_db(blocks) == pytest.approx([0, 0], abs=1e-9)


def test_gain_and_imbalance():
    blocks = toy()
    assert 20 * math.log10(abs(model.differential_gain(blocks)[1])) == \
        pytest.approx(20 * math.log10(2 * FOLLOWER * GAIN))
    assert model.imbalance_db(blocks)[1] == pytest.approx(0.0)
    assert model.imbalance_db(blocks, 1.1)[1] == \
        pytest.approx(-20 * math.log10(1.1))


# A CS path alone with i = d3 vg^3 into RCS: the differential cubic is
# d3 A^3 RCS ASF, so the intercept at rfin is sqrt(4/3 |A1/A3|).
def test_iip3_of_a_cubic_cs_stage():
    blocks = toy(d3_cs=-0.5)
    linear = 2 * FOLLOWER * GAIN
    cubic = 0.5 * 2.0 ** 3 * RCS * FOLLOWER
    amplitude = math.sqrt(4 / 3 * linear / cubic)
    expected = 10 * math.log10((amplitude / 0.5) ** 2 / (8 * 50) / 1e-3)
    assert model.iip3_dbm(blocks, 1) == pytest.approx(expected)
    stronger = toy(d3_cs=-1.0)
    assert model.iip3_dbm(blocks, 1) - model.iip3_dbm(stronger, 1) == \
        pytest.approx(10 * math.log10(2))


# The CG's square current b2 vin^2 lands on ZIN = 25 ohm at the spacing
# and at twice the tone, reaches the CS gate with a step-up of 2 at every
# frequency, and mixes there through d2: the cubic coefficient is
# -4/3 d2 b2 (2 2 25 + 2 2 25 / 2) times the CS drain's transfer.
def test_square_terms_interact_through_the_cs_gate():
    blocks = toy(b2_cg=0.1, d2_cs=0.05)
    expected = -4 / 3 * 0.05 * 0.1 * (100 + 50) * (-RCS * FOLLOWER)
    assert model.second_order_interaction(blocks, 1) == \
        pytest.approx(expected)
    assert model.third_order_output(blocks, 1) == pytest.approx(expected)
    linear = 2 * FOLLOWER * GAIN
    amplitude = math.sqrt(4 / 3 * linear / expected)
    assert model.iip3_dbm(blocks, 1) == pytest.approx(
        10 * math.log10((amplitude / 0.5) ** 2 / (8 * 50) / 1e-3))


def test_balanced_cg_distortion_cancels_like_its_noise():
    blocks = toy(b3_cg=1.0, d3_cs=-0.5)
    alone = toy(d3_cs=-0.5)
    assert model.iip3_dbm(blocks, 1) == pytest.approx(
        model.iip3_dbm(alone, 1))


def test_missing_or_bad_block_figures_fail():
    with pytest.raises(MeasureError, match="z_cg"):
        model.check_blocks(toy(z_cg=np.array([np.nan, 1.0])))
    with pytest.raises(MeasureError, match="r_cs"):
        model.check_blocks(toy(r_cs=-1.0))
    with pytest.raises(MeasureError, match="bias_lines"):
        model.check_blocks(toy(bias_lines=[(float("inf"), np.zeros(2))]))
    with pytest.raises(MeasureError, match="gate_resistors is empty"):
        model.check_blocks(toy(gate_resistors=[]))
    with pytest.raises(MeasureError, match="gate_resistors has a"):
        model.check_blocks(toy(gate_resistors=[(-5.0, np.zeros(2))]))
    with pytest.raises(MeasureError, match="zero"):
        model.iip3_dbm(toy(), 1)


def test_block_files_must_be_there(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        model.transistor_noise_figure(str(tmp_path), 300.0)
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


def test_groups_are_found_by_their_nets():
    (groups, nets), _ = groups_of("model_groups.spice")
    paths = {key: sorted(device.path for device in group.devices)
             for key, group in groups.items()}
    assert paths == {
        "cg": ["x1", "x2"], "cs": ["x5"], "cg_cascode": ["x3"],
        "cs_cascode": ["x6"], "sfp": ["x7"], "sfn": ["x8"],
        "sinkp": ["x9"], "sinkn": ["x10"]}
    assert nets == {"cg_drain": "xcg_ncg", "cs_drain": "xcs_ncs",
                    "cs_gate": "xcs_ng", "cs_gates": ["xcs_ng"]}
    assert groups["cg"].scale == pytest.approx(2.0)


def test_resistors_are_found_by_their_nets():
    _, devices = groups_of("model_groups.spice")
    gate = model.find_resistor(devices, "vbcs", "xcs_ng")
    assert gate.path == "x11"
    filters = model.find_bias_filters(devices)
    assert {line: device.path for line, device in filters.items()} == {
        "vbcg": "x12", "vbcas": "x13", "vbcs": "x14", "vbsf": "x15"}
    with pytest.raises(MeasureError, match="between vdd and xcs_ng"):
        model.find_resistor(devices, "vdd", "xcs_ng")


def test_split_cs_gates_and_steered_cascodes_are_found():
    (groups, nets), devices = groups_of("model_groups_split.spice")
    paths = {key: sorted(device.path for device in groups[key].devices)
             for key in ("cg_cascode", "cs_cascode", "cs")}
    assert paths == {"cg_cascode": ["x2", "x3"],
                     "cs_cascode": ["x7", "x8"], "cs": ["x5", "x6"]}
    assert nets["cs_gates"] == ["xcs_nga", "xcs_ngb"]
    assert nets["cs_gate"] == "xcs_nga"
    found = [model.find_gate_resistor(devices, gate).path
             for gate in nets["cs_gates"]]
    assert found == ["x14", "x15"]
    with pytest.raises(MeasureError, match="resistor on the CS gate"):
        model.find_gate_resistor(devices, "xcs_ncs")


# Two gate resistors of unequal size add their noise, in either order.
def test_gate_resistor_noise_adds():
    first = np.array([0.0, 2.0])
    second = np.array([0.0, 1.0])
    both = model.noise_terms(toy(gate_resistors=[(1e3, first),
                                                 (4e3, second)]))
    swapped = model.noise_terms(toy(gate_resistors=[(4e3, second),
                                                    (1e3, first)]))
    alone = model.noise_terms(toy(gate_resistors=[(1e3, first)]))
    kt4 = 4 * 1.380649e-23 * toy().temp_k
    assert both["gate_resistor"][1] == pytest.approx(
        kt4 * (4.0 / 1e3 + 1.0 / 4e3))
    assert swapped["gate_resistor"][1] == pytest.approx(
        both["gate_resistor"][1])
    assert alone["gate_resistor"][1] < both["gate_resistor"][1]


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


def test_taylor_coefficients_of_a_known_polynomial():
    voltage = np.linspace(0.48, 0.52, 41)
    x = voltage - 0.5
    current = 1e-3 + 0.02 * x + 0.3 * x ** 2 - 4.0 * x ** 3
    assert model.taylor_coefficient(voltage, current, 0.5, 3) == \
        pytest.approx(-4.0, rel=1e-6)
    assert model.taylor_coefficient(voltage, current, 0.5, 2) == \
        pytest.approx(0.3, rel=1e-6)
    with pytest.raises(MeasureError):
        model.taylor_coefficient(voltage[:4], current[:4], 0.5, 3)
