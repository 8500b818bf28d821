# ----------------------------------------------------------------------
# test_noise.py  --  noise figure of a simulated pad, CG noise share
# ----------------------------------------------------------------------
import csv
import math
import os
import re
import shutil

import numpy as np
import pytest

from conftest import CASES, figures, run_ngspice, run_post
from prance import MeasureError
from prance import noise
from prance.wrdata import read_wrdata

PAD_LOSS = 10 ** 0.6            # the 6 dB pad of tests/cases/pad_6db.sp
SOURCE = "onoise_r.xsrc.rsource"
TOLERANCE_DB = 0.01


def expected_pad_nf_db(temp_k):
    return 10 * math.log10(1 + (PAD_LOSS - 1) * temp_k / 290)


def run_pad(folder, celsius):
    deck = folder / "pad_6db.sp"
    text = open(os.path.join(CASES, "pad_6db.sp")).read()
    text, count = re.subn(r"(?m)^\.temp .*$", f".temp {celsius!r}", text)
    assert count == 1
    deck.write_text(text)
    run_ngspice(deck, folder)
    return (read_wrdata(folder / "noise_spot.txt"),
            read_wrdata(folder / "noise_sweep.txt"))


@pytest.mark.parametrize("temp_k", [290.0, 233.0, 300.0, 358.0])
def test_pad_noise_figure(tmp_path, monkeypatch, temp_k):
    celsius = temp_k - 273.15
    monkeypatch.setenv("SIGNOFF_TEMP", repr(celsius))
    spot, sweep = run_pad(tmp_path, celsius)
    temp = noise.temperature_kelvin()
    assert temp == pytest.approx(temp_k, abs=1e-9)
    expected = expected_pad_nf_db(temp_k)

    nf = noise.noise_figure_db(spot.real("onoise_spectrum"),
                               spot.real(SOURCE), temp)
    assert nf[0] == pytest.approx(expected, abs=TOLERANCE_DB)
    # loss at 290 K
    if temp_k == 290.0:
        assert nf[0] == pytest.approx(6.0, abs=TOLERANCE_DB)
    nf_sweep = noise.noise_figure_db(sweep.real("onoise_spectrum"),
                                     sweep.real(SOURCE), temp)
    assert len(nf_sweep) == 100
    assert np.allclose(nf_sweep, expected, atol=TOLERANCE_DB, rtol=0)

    # Taking the source at the simulation temperature gives the loss at
    # every temperature. The tolerance must be tight enough to catch it.
    wrong = noise.noise_figure_db(spot.real("onoise_spectrum"),
                                  spot.real(SOURCE), 290.0)[0]
    if temp_k != 290.0:
        assert abs(wrong - expected) > 5 * TOLERANCE_DB


@pytest.mark.parametrize("value, message", [
    (None, "SIGNOFF_TEMP is not set"),
    ("", "SIGNOFF_TEMP is not set"),
    ("warm", "is not a number"),
    ("nan", "not a usable temperature"),
    ("-300", "not a usable temperature"),
])
def test_temperature_must_be_a_number(value, message):
    environ = {} if value is None else {"SIGNOFF_TEMP": value}
    with pytest.raises(MeasureError, match=message):
        noise.temperature_kelvin(environ)


def test_noise_figure_refuses_zero_source_noise():
    with pytest.raises(MeasureError, match="source noise is zero"):
        noise.noise_figure_db([1e-9], [0.0], 300.0)


def test_share_adds_powers_not_densities():
    # densities 3 and 4 of a total of 5
    assert noise.share_pct(5.0, [3.0]) == pytest.approx(36.0)
    assert noise.share_pct(5.0, [3.0, 4.0]) == pytest.approx(100.0)


def test_mosfet_noise_column():
    assert noise.mosfet_noise_column("XDUT.xcg.XM1",
                                     "sky130_fd_pr__nfet_01v8") == \
        "onoise.m.xdut.xcg.xm1.msky130_fd_pr__nfet_01v8"


# ---- Noise bench end to end ------------------------------------------

CG_FINGERS = ["xdut.x1", "xdut.x2", "xdut.xcg.x0"]
SCHEMATIC = os.path.join(CASES, "cg_stage.spice")


@pytest.fixture(scope="module")
def cg_run(tmp_path_factory):
    """The stand-in CG/CS stage of tests/cases/cg_bench, simulated."""
    folder = tmp_path_factory.mktemp("cg_bench")
    for name in os.listdir(os.path.join(CASES, "cg_bench")):
        shutil.copy(os.path.join(CASES, "cg_bench", name), folder)
    run_ngspice(folder / "run.sp", folder)
    return folder


def post_noise(folder, *extra, temp="27"):
    return run_post(["noise", "--dir", str(folder), "--schematic",
                     SCHEMATIC, *extra], env={"SIGNOFF_TEMP": temp})


def test_noise_bench_end_to_end(cg_run):
    result = post_noise(cg_run)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert list(got) == ["nf_db", "nf_max_band_db", "cg_share_pct"]

    spot = read_wrdata(cg_run / "noise_spot.txt")
    total = spot.real("onoise_spectrum")[0]
    source = spot.real(SOURCE)[0]
    temp = 27 + 273.15
    factor = 1 + (total ** 2 - source ** 2) / (source ** 2 * 290 / temp)
    assert got["nf_db"] == pytest.approx(10 * math.log10(factor), abs=1e-6)

    fingers = sum(spot.real(f"onoise.m.{p}.msky130_fd_pr__nfet_01v8")[0]
                  ** 2 for p in CG_FINGERS)
    assert got["cg_share_pct"] == pytest.approx(100 * fingers / total ** 2,
                                                rel=1e-6)
    assert 0 < got["cg_share_pct"] < 100

    with open(cg_run / "nf_sweep.csv") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["frequency_hz", "nf_db"]
    freq = np.array([float(r[0]) for r in rows[1:]])
    nf = np.array([float(r[1]) for r in rows[1:]])
    assert len(freq) == 100
    band = (freq >= 2.0e9) & (freq <= 2.8e9)
    assert band.sum() == 9
    assert got["nf_max_band_db"] == pytest.approx(nf[band].max(), abs=1e-6)


def test_device_totals_add_up_to_the_output_noise(cg_run):
    # The columns without a suffix are the device totals. They alone
    # must add up to the output noise, with the parts left out.
    spot = read_wrdata(cg_run / "noise_spot.txt")
    totals = [n for n in spot.names
              if re.fullmatch(r"onoise\.m\.[^ ]*\.msky130_fd_pr__nfet_01v8", n)
              or re.fullmatch(r"onoise_r\.[^_]*", n)]
    assert len(totals) == 6 + 4
    power = sum(spot.real(n)[0] ** 2 for n in totals)
    assert power == pytest.approx(spot.real("onoise_spectrum")[0] ** 2,
                                  rel=1e-6)


@pytest.mark.parametrize("extra, temp, message", [
    ([], None, "SIGNOFF_TEMP is not set"),
    ([], "hot", "is not a number"),
    (["--source-column", "onoise_r.xsrc.rnone"], "27", "no column"),
    (["--gate-net", "xdut.vbcs"], "27", "no kit NMOS"),
    (["--schematic-subckt", "lna"], "27", "no .subckt lna"),
])
def test_noise_bench_failures(cg_run, extra, temp, message):
    env = {} if temp is None else {"SIGNOFF_TEMP": temp}
    result = run_post(["noise", "--dir", str(cg_run), "--schematic",
                       SCHEMATIC, *extra], env=env)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("prance.post: ")
    assert message in result.stderr
    assert result.stderr.count("\n") == 1


def test_noise_bench_fails_on_a_missing_finger(cg_run, tmp_path):
    for name in os.listdir(cg_run):
        shutil.copy(cg_run / name, tmp_path)
    cells = (tmp_path / "cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(
        re.sub(r"(?m)^X2 .*\n", "", cells))
    result = post_noise(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "CG width 8 over 2 device(s) differs from the schematic's 12" \
        in result.stderr
