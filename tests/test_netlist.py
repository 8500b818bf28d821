# ----------------------------------------------------------------------
# test_netlist.py  --  netlist reader, flattener and CG device finder
# ----------------------------------------------------------------------
import os
import re
import shutil

import pytest

from conftest import CASES
from prance import MeasureError
from prance import netlist as nl

CG_DECK = os.path.join(CASES, "cg_bench", "run.sp")
SCHEMATIC = os.path.join(CASES, "cg_stage.spice")


def by_path(devices):
    return {device.path: device for device in devices}


def test_cg_fingers_are_found_by_their_nets():
    devices = nl.flatten(nl.read_netlist(CG_DECK))
    assert set(by_path(devices)) == {
        "xdut.x1", "xdut.x2", "xdut.x3", "xdut.x4", "xdut.x5",
        "xdut.xcg.x0"}
    found = by_path(nl.find_cg_devices(devices, "xdut.vbcg", "rfin"))
    # The bias diode, the clamp and the CS device must be left out.
    assert set(found) == {"xdut.x1", "xdut.x2", "xdut.xcg.x0"}
    assert found["xdut.x1"].nets == ["outp", "xdut.vbcg", "rfin", "0"]
    assert found["xdut.x2"].nets == ["rfin", "xdut.vbcg", "outp", "0"]
    assert found["xdut.xcg.x0"].nets == ["outp", "xdut.vbcg", "rfin", "0"]
    assert nl.total_width(found.values()) == pytest.approx(12.0)


def test_schematic_width():
    devices = nl.flatten(nl.read_netlist(SCHEMATIC, title=False),
                         top="cg_stage")
    found = nl.find_cg_devices(devices, "vbcg", "rfin")
    assert [d.path for d in found] == ["xm1"]
    # W=6 nf=2 mult=2 m=1
    assert nl.device_width(found[0]) == pytest.approx(12.0)


def test_checked_cg_devices():
    found, width, expected = nl.cg_devices_checked(
        CG_DECK, "xdut.vbcg", "rfin", SCHEMATIC, "cg_stage", "vbcg", "rfin")
    assert sorted(d.path for d in found) == [
        "xdut.x1", "xdut.x2", "xdut.xcg.x0"]
    assert width == pytest.approx(12.0) and expected == pytest.approx(12.0)


def copy_bench(tmp_path, edit):
    folder = tmp_path / "bench"
    shutil.copytree(os.path.join(CASES, "cg_bench"), folder)
    cells = folder / "cells.spice"
    cells.write_text(edit(cells.read_text()))
    return str(folder / "run.sp")


@pytest.mark.parametrize("edit, message", [
    (lambda t: re.sub(r"(?m)^X2 .*\n", "", t), "CG width 8 over 2"),
    (lambda t: re.sub(r"(?m)^(X1 .*) w=4 ", r"\1 w=4.2 ", t),
     "CG width 12.2 over 3"),
    (lambda t: t.replace("X1 outp vbcg rfin", "X1 outp vbcs rfin")
     .replace("X2 rfin vbcg", "X2 rfin vbcs").replace(
         "xcg rfin vbcg", "xcg rfin vbcs"), "no kit NMOS"),
])
def test_checked_cg_devices_fail(tmp_path, edit, message):
    deck = copy_bench(tmp_path, edit)
    with pytest.raises(MeasureError, match=re.escape(message)):
        nl.cg_devices_checked(deck, "xdut.vbcg", "rfin", SCHEMATIC,
                              "cg_stage", "vbcg", "rfin")


def test_width_within_one_percent_passes(tmp_path):
    # 12.1 against 12, or 0.83% off
    deck = copy_bench(tmp_path,
                      lambda t: re.sub(r"(?m)^(X1 .*) w=4 ", r"\1 w=4.1 ", t))
    _, width, _ = nl.cg_devices_checked(
        deck, "xdut.vbcg", "rfin", SCHEMATIC, "cg_stage", "vbcg", "rfin")
    assert width == pytest.approx(12.1)


def test_parser_features():
    devices = by_path(nl.flatten(nl.read_netlist(
        os.path.join(CASES, "parse_features.sp"))))
    # no devices from .control or after .end
    assert set(devices) == {"xtop.xm1", "xtop.xm2", "xtop.xm4", "xtop.xm3",
                            "xtop.xp1"}
    assert devices["xtop.xm3"].nets == ["in", "xtop.g2", "out", "vsub"]
    found = by_path(nl.find_cg_devices(devices.values(), "G_TOP", "IN"))
    assert set(found) == {"xtop.xm1", "xtop.xm2", "xtop.xm4"}
    # parent m=2 on top of each device's own W, M and mult
    widths = {p: nl.device_width(d) for p, d in found.items()}
    assert widths == pytest.approx({"xtop.xm1": 8e-6, "xtop.xm2": 4e-6,
                                    "xtop.xm4": 2e-6})
    assert found["xtop.xm4"].params["ad"] == "'int((nf+1)/2) * w/nf * 0.29'"


@pytest.mark.parametrize("text, value", [
    ("0.15", 0.15), ("1e-6", 1e-6), ("5u", 5e-6), ("5um", 5e-6),
    ("2meg", 2e6), ("1.5K", 1.5e3), ("3m", 3e-3), ("'3'", 3.0),
    ("{2n}", 2e-9), ("-.5", -0.5),
])
def test_parse_number(text, value):
    assert nl.parse_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["'int((nf+1)/2)*W/nf*0.29'", "wcg", ""])
def test_parse_number_refuses_expressions(text):
    with pytest.raises(MeasureError, match="not a plain number"):
        nl.parse_number(text)


@pytest.mark.parametrize("text, message", [
    ("title\n.include missing.spice\n", "included file 'missing.spice' not "
                                        "found"),
    ("title\n.subckt a x\n.subckt b y\n.ends\n.ends\n", "nested .subckt"),
    ("title\n.subckt a x y\n.ends\nx1 n1 a\n", "x1 has 1 nodes, .subckt a "
                                               "has 2 ports"),
    ("title\n.subckt a x\n", "has no .ends"),
    ("title\nx1 a b sky130_fd_pr__nfet_01v8 w=\n", "has no value"),
])
def test_bad_netlists_fail(tmp_path, text, message):
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    with pytest.raises(MeasureError, match=re.escape(message)):
        nl.flatten(nl.read_netlist(deck))


def test_first_line_of_a_deck_is_its_title(tmp_path):
    line = "x1 d g s b sky130_fd_pr__nfet_01v8 w=1\n"
    deck = tmp_path / "run.sp"
    deck.write_text(line + line.replace("x1", "x2"))
    assert [d.path for d in nl.flatten(nl.read_netlist(deck))] == ["x2"]
    assert [d.path for d in nl.flatten(nl.read_netlist(deck, title=False))] \
        == ["x1", "x2"]


def test_missing_netlist_and_width_fail(tmp_path):
    with pytest.raises(MeasureError, match="netlist not found"):
        nl.read_netlist(tmp_path / "run.sp")
    deck = tmp_path / "run.sp"
    deck.write_text("title\nx1 d g s b sky130_fd_pr__nfet_01v8 l=0.15\n")
    device = nl.flatten(nl.read_netlist(deck))[0]
    with pytest.raises(MeasureError, match="has no W"):
        nl.device_width(device)


def test_kit_model_library_is_not_read(tmp_path):
    # The run's header includes the kit's model files by absolute path.
    # Kit devices are leaves, so such an include is passed over, even
    # where the file is missing, while any other include must exist.
    folder = tmp_path / "bench"
    shutil.copytree(os.path.join(CASES, "cg_bench"), folder)
    deck = folder / "run.sp"
    text = deck.read_text()
    kit = "/nowhere/sky130A/libs.tech/combined/continuous/models_fet.spice"
    deck.write_text(text.replace(".include cells.spice",
                                 f".include {kit}\n.include cells.spice"))
    found = nl.find_cg_devices(nl.flatten(nl.read_netlist(str(deck))),
                               "xdut.vbcg", "rfin")
    assert len(found) == 3

    deck.write_text(text.replace(".include cells.spice",
                                 ".include /nowhere/models_fet.spice\n"
                                 ".include cells.spice"))
    with pytest.raises(MeasureError, match="not found"):
        nl.read_netlist(str(deck))
