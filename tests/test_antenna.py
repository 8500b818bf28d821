# ----------------------------------------------------------------------
# test_antenna.py  --  Magic antenna check on a planted gate wire
# ----------------------------------------------------------------------
import importlib.util
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, REPO

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC  = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic",
                        "sky130A.magicrc")
CHECK    = os.path.join(REPO, "layout", "antenna.py")
PLANT    = os.path.join(CASES, "antenna_plant.tcl")

spec = importlib.util.spec_from_file_location("antenna", CHECK)
antenna = importlib.util.module_from_spec(spec)
spec.loader.exec_module(antenna)


def plant(folder, wire_um):
    """GDS of a minimum nfet whose gate holds only a metal1 wire."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH; the antenna tests need it")
    gds = os.path.join(folder, f"plant_{wire_um}.gds")
    environment = dict(os.environ, PLANT_GDS=gds, PLANT_WIRE_UM=str(wire_um))
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, PLANT],
        cwd=folder, env=environment, stdin=subprocess.DEVNULL,
        capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert os.path.getsize(gds) > 0
    return gds


def check(gds, folder):
    return subprocess.run(
        [sys.executable, CHECK, gds, "antenna_plant",
         os.path.join(folder, "antenna")],
        capture_output=True, text=True, timeout=120)


# ---- Whole check -----------------------------------------------------

def test_long_gate_wire_fails(tmp_path):
    # 300 um of metal1 on 0.063 um2 of gate is about 3400 against 400
    result = check(plant(str(tmp_path), 300), str(tmp_path))
    assert result.returncode == 1, result.stdout
    match = re.search(r"violation in xplant at metal1, ratio (\S+) > 400",
                      result.stdout)
    assert match, result.stdout
    assert 3000 < float(match.group(1)) < 4000


def test_short_gate_wire_passes(tmp_path):
    result = check(plant(str(tmp_path), 10), str(tmp_path))
    assert result.returncode == 0, result.stdout
    assert "antenna: PASS" in result.stdout


def test_missing_layout_fails(tmp_path):
    result = check(str(tmp_path / "absent.gds"), str(tmp_path))
    assert result.returncode == 1
    assert "not found" in result.stdout


# ---- Log reading -----------------------------------------------------

CLEAN_LOG = ["Extracting prance_lna into prance_lna.ext:",
             "Reading extract file.", "Building flattened netlist.",
             "Running antenna checks.", "   100 gates analyzed.",
             "antennacheck finished.", "antenna feedback count 0",
             "antenna end"]


def test_clean_log_passes():
    assert antenna.judge(0, CLEAN_LOG) == ([], [])


def test_unknown_line_in_the_check_fails():
    lines = CLEAN_LOG[:5] + ["net vbcas: 2.1e3"] + CLEAN_LOG[5:]
    violations, problems = antenna.judge(0, lines)
    assert problems == ["unparsed line: net vbcas: 2.1e3"]


def test_feedback_without_a_violation_line_fails():
    lines = [line.replace("count 0", "count 3") for line in CLEAN_LOG]
    violations, problems = antenna.judge(0, lines)
    assert violations == [] and len(problems) == 1


@pytest.mark.parametrize("missing", ["antennacheck finished.", "antenna end"])
def test_a_cut_log_fails(missing):
    lines = [line for line in CLEAN_LOG if line != missing]
    assert antenna.judge(0, lines)[1]


def test_magic_exit_status_fails():
    assert antenna.judge(1, CLEAN_LOG)[1] == ["Magic exited with 1"]
