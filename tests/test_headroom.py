# ----------------------------------------------------------------------
# test_headroom.py  --  saturation margin and CG device selection
# ----------------------------------------------------------------------
import os

import pytest

from conftest import CASES
from prance import MeasureError
from prance import headroom
from prance import netlist as nl

CELLS = os.path.join(CASES, "headroom_cells.spice")


def flat():
    return nl.flatten(nl.read_netlist(CELLS, title=False),
                      top="prance_lna")


def test_only_biased_transistors_are_kept():
    paths = [device.path for device in headroom.saturated_devices(flat())]
    assert paths == ["xbiased", "xload"]


def test_probe_names_the_kit_device_inside_the_dut():
    device = headroom.saturated_devices(flat())[1]
    assert headroom.probe(device, "vdsat") == \
        "@m.xdut.xload.msky130_fd_pr__pfet_01v8[vdsat]"


# An NMOS with 0.5 V across it and 0.2 V of vdsat has 300 mV to spare.
# The PMOS reads negative in ngspice, and its margin is 0.4 - 0.3 V.
def test_margin_is_taken_on_magnitudes():
    devices = headroom.saturated_devices(flat())
    values = {"vds0": 0.5, "vdsat0": 0.2, "id0": 1e-3,
              "vds1": -0.4, "vdsat1": -0.3, "id1": -1e-4}
    margins = headroom.margins_mv(values, devices)
    assert margins == pytest.approx({"xbiased": 300.0, "xload": 100.0})


# A cascode unit that the gain state turns off has no drain voltage to
# speak of but carries no current either, so it is not judged.
def test_a_device_without_current_is_left_out():
    devices = headroom.saturated_devices(flat())
    values = {"vds0": 0.5, "vdsat0": 0.2, "id0": 1e-3,
              "vds1": -0.01, "vdsat1": -0.3, "id1": -2e-9}
    assert headroom.margins_mv(values, devices) == \
        pytest.approx({"xbiased": 300.0})


def test_no_conducting_device_fails():
    devices = headroom.saturated_devices(flat())
    values = {"vds0": 0.5, "vdsat0": 0.2, "id0": 0.0,
              "vds1": -0.4, "vdsat1": -0.3, "id1": 0.0}
    with pytest.raises(MeasureError, match="conducts"):
        headroom.figures(values, devices, [])


@pytest.mark.parametrize("net, state", [("gain_low", True),
                                        ("xgain.gl", True),
                                        ("xgain_glb", True),
                                        ("glb", True),
                                        ("enable", True),
                                        ("ena", True),
                                        ("xpower_enb", True),
                                        ("xbias.chg", True),
                                        ("chgb", True),
                                        ("xcs_ngb", False),
                                        ("enabled", False),
                                        ("xpower.tdel", False),
                                        ("vbcg", False)])
def test_state_nets_are_recognised(net, state):
    assert headroom.is_state_net(net) is state


@pytest.mark.parametrize("first, second", [((0.5, 0.2), (-0.4, -0.3)),
                                           ((0.4, 0.3), (-0.5, -0.2))])
def test_least_margin_in_either_order(first, second):
    devices = headroom.saturated_devices(flat())
    values = {"vds0": first[0], "vdsat0": first[1], "id0": 1e-3,
              "vds1": second[0], "vdsat1": second[1], "id1": -1e-4,
              "cggm0": 0.018, "cggmbs0": 0.003}
    cg = nl.find_cg_devices(flat(), "vbcg", "rfin")
    worst, lines = headroom.figures(values, devices, cg)
    figures = dict(lines)
    assert figures["sat_margin_mv"] == pytest.approx(100.0)
    assert worst == ("xload" if first == (0.5, 0.2) else "xbiased")
    assert figures["cg_gm_ms"] == pytest.approx(18.0)
    assert figures["cg_gmb_ms"] == pytest.approx(3.0)


def test_values_are_read_from_echo_lines():
    text = "noise\nvds0 = 4.6e-01\n  vdsat0 = 1.5e-01  \n"
    assert headroom.read_values(text, ["vds0", "vdsat0"]) == \
        {"vds0": 0.46, "vdsat0": 0.15}


def test_a_missing_value_fails():
    with pytest.raises(MeasureError, match="vdsat0"):
        headroom.read_values("vds0 = 0.4\n", ["vds0", "vdsat0"])


def test_an_unexpanded_value_fails():
    with pytest.raises(MeasureError, match="not a number"):
        headroom.read_values("vds0 = $&vds0\n", ["vds0"])


def test_missing_environment_fails():
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST"):
        headroom.run({"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "h.spice"})


def test_a_netlist_without_the_core_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt other a b\nr1 a b 1k\n.ends other\n")
    with pytest.raises(MeasureError, match="prance_lna"):
        headroom.run({"SIGNOFF_DIR": str(tmp_path),
                      "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
                      "SIGNOFF_NETLIST": str(cells)})
