# ----------------------------------------------------------------------
# test_datasheet.py  --  datasheet curves, figures and command line
# ----------------------------------------------------------------------
import csv
import math
import os
import shutil
import subprocess
import sys

import matplotlib.image
import numpy as np
import pytest
import skrf

from conftest import (ACTIVE_K, ACTIVE_MU, ACTIVE_S, CASES, PAD6_K,
                      PAD6_MU, REPO, embed, pad_s, write_wrdata)
from prance import MeasureError
from prance import datasheet

PORTS       = ("v(ant)", "v(outp)", "v(outn)")
MODEL_CASE  = os.path.join(CASES, "datasheet_model_sweep.csv")
PNG_MAGIC   = b"\x89PNG\r\n\x1a\n"
IMAGE_NAMES = ["noise_figure.png", "s11_gain.png", "stability.png",
               "supply_gain.png"]


# ---- Known cases -----------------------------------------------------

def gain_z():
    """3-port Z with Z11 of 50 ohm (matched) and then 150 ohm (S11 = 0.5),
    and Z21 - Z31 = 500 ohm. The reverse terms are kept different so
    that reading a row for a column shows."""
    z = np.zeros((2, 3, 3), dtype=complex)
    z[:, 0, 0] = [50, 150]
    z[:, 1, 0], z[:, 2, 0] = 300, -200
    z[:, 0, 1], z[:, 0, 2] = 2, -1
    z[:, 1, 1] = z[:, 2, 2] = 80
    z[:, 1, 2] = z[:, 2, 1] = 20
    return z


def pad_z(t=0.5):
    """3-port Z of a matched pad between 50 ohm and the 100 ohm
    differential output."""
    return embed(skrf.network.s2z(pad_s(t), np.array([50.0, 100.0])))


def write_csv(path, freq, values, header=("frequency_hz", "nf_db")):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in zip(freq, values):
            writer.writerow([repr(float(value)) for value in row])


def write_run(run, corners=datasheet.CORNERS, model=True):
    """Every input of the datasheet at each corner, from the known cases."""
    freq = np.array([1e8, 2.0e9, 2.4e9, 2.8e9, 1e10])
    z = np.concatenate([pad_z(0.5)] * 5)
    psrr_freq = np.array([1e6, 1e7, 1e8, 1e9])
    for number, corner in enumerate(corners):
        folder = os.path.join(run, "spec", "sparams", corner)
        os.makedirs(folder)
        for k in range(3):
            write_wrdata(os.path.join(folder, f"zport{k + 1}.txt"),
                         "frequency", freq,
                         [(PORTS[j], z[:, j, k]) for j in range(3)])
        folder = os.path.join(run, "spec", "psrr", corner)
        os.makedirs(folder)
        write_wrdata(os.path.join(folder, "psrr.txt"), "frequency",
                     psrr_freq, [("v(outp)", np.full(4, 0.02 + 0.01j)),
                                 ("v(outn)", np.full(4, -0.01j * number))])
        folder = os.path.join(run, "spec", "noise", corner)
        os.makedirs(folder)
        write_csv(os.path.join(folder, "nf_sweep.csv"), freq,
                  [20.0, 4.0, 3.0 + 0.1 * number, 4.0, 18.0])
        if model:
            folder = os.path.join(run, "spec", "model", corner)
            os.makedirs(folder)
            shutil.copy(MODEL_CASE, os.path.join(folder, "model_sweep.csv"))


def run_datasheet(run, out):
    env = dict(os.environ)
    env["PYTHONPATH"] = REPO + os.pathsep + env.get("PYTHONPATH", "")
    env["MPLBACKEND"] = "Agg"
    return subprocess.run(
        [sys.executable, "-m", "prance.datasheet", "--run", str(run),
         "--out", str(out)],
        cwd=REPO, env=env, capture_output=True, text=True, timeout=120)


def curves(ax):
    """Lines of an axes by label."""
    return {line.get_label(): line for line in ax.get_lines()}


# ---- Curves ----------------------------------------------------------

def test_s11_and_gain_of_a_known_z():
    z = gain_z()
    s11 = datasheet.s11_db(z)
    assert s11[0] == -math.inf
    assert s11[1] == pytest.approx(20 * math.log10(0.5), abs=1e-9)
    gain = datasheet.differential_gain_db(z)
    np.testing.assert_allclose(gain, [20.0, 20 * math.log10(500 / 150)],
                               atol=1e-9)


def test_matched_pad_with_its_outputs_open():
    # A pad matched at 50 and 100 ohm has Z11 = 50 (1 + t^2) / (1 - t^2)
    # and Z21 = sqrt(5000) 2t / (1 - t^2) with the output open, so S11
    # reads t^2 and the gain sqrt(2) 2t / (1 + t^2).
    z = pad_z(0.5)
    assert datasheet.s11_db(z)[0] == pytest.approx(20 * math.log10(0.25),
                                                   abs=1e-9)
    expected = 20 * math.log10(math.sqrt(2) * 2 * 0.5 / 1.25)
    assert datasheet.differential_gain_db(z)[0] == pytest.approx(
        expected, abs=1e-9)


def test_gain_needs_an_input_voltage():
    z = gain_z()
    z[1, 0, 0] = 0
    with pytest.raises(MeasureError, match="Z11 is zero"):
        datasheet.differential_gain_db(z)


def test_stability_curves_of_known_two_ports():
    k, mu = datasheet.stability_curves(embed(skrf.network.s2z(
        np.concatenate([ACTIVE_S, pad_s(0.5)]), np.array([50.0, 100.0]))))
    np.testing.assert_allclose(k, [ACTIVE_K, PAD6_K], rtol=1e-9)
    np.testing.assert_allclose(mu, [ACTIVE_MU, PAD6_MU], rtol=1e-9)


def test_supply_gain_takes_the_difference():
    # The sum would read -26 dB and the difference reads -20 dB.
    difference = np.array([0.075 - (-0.025), 0.001j])
    np.testing.assert_allclose(datasheet.supply_gain_db(difference),
                               [-20.0, -60.0], atol=1e-9)
    with pytest.raises(MeasureError, match="zero"):
        datasheet.supply_gain_db(np.array([0.1, 0.0]))


def test_supply_reader_subtracts_the_outputs(tmp_path):
    write_wrdata(tmp_path / "psrr.txt", "frequency", [1e6, 1e9],
                 [("v(outp)", np.array([0.075, 0.2j])),
                  ("v(outn)", np.array([-0.025, 0.1j]))])
    freq, difference = datasheet.read_supply(str(tmp_path))
    np.testing.assert_array_equal(freq, [1e6, 1e9])
    np.testing.assert_allclose(difference, [0.1, 0.1j], atol=1e-15)


# ---- Sweep files -----------------------------------------------------

def test_model_case_reads_back():
    freq, nf = datasheet.read_sweep_csv(MODEL_CASE)
    np.testing.assert_array_equal(freq, [1e8, 1e9, 2.4e9, 5e9, 1e10])
    np.testing.assert_array_equal(nf, [24.5, 7.75, 3.5, 9.25, 20.0])


@pytest.mark.parametrize("text, message", [
    ("", "file is empty"),
    ("frequency_hz,nf\n1e9,3\n2e9,3\n", "no column 'nf_db'"),
    ("frequency_hz,nf_db\n1e9,3\n", "1 data row"),
    ("frequency_hz,nf_db\n1e9,3\n2e9,three\n", "line 3 is not numeric"),
    ("frequency_hz,nf_db\n1e9,3\n2e9\n", "line 3 has 1 cells"),
    ("frequency_hz,nf_db\n1e9,3\n2e9,nan\n", "not finite"),
    ("frequency_hz,nf_db\n2e9,3\n1e9,3\n", "not positive and increasing"),
])
def test_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "nf_sweep.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        datasheet.read_sweep_csv(path)


def test_missing_model_sweep_names_the_model_bench(tmp_path):
    with pytest.raises(MeasureError, match="file not found.*model bench"):
        datasheet.read_sweep_csv(tmp_path / "model_sweep.csv",
                                 "the model bench writes it")


# ---- Figures ---------------------------------------------------------

def test_s11_gain_figure():
    freq = np.array([2.0e9, 2.4e9])
    figure = datasheet.s11_gain_figure({"tt": (freq, gain_z())})
    top, bottom = figure.axes[:2]
    assert top.get_ylabel() == "S11 (dB)"
    assert "(dB)" in bottom.get_ylabel()
    assert bottom.get_xlabel() == "Frequency (GHz)"
    assert bottom.get_xscale() == "log"

    line = curves(top)["tt"]
    np.testing.assert_allclose(line.get_xdata(), [2.0, 2.4])
    assert line.get_ydata()[1] == pytest.approx(20 * math.log10(0.5))
    np.testing.assert_allclose(curves(bottom)["tt"].get_ydata(),
                               [20.0, 20 * math.log10(500 / 150)])

    limit = curves(top)["limit, 2.0 to 2.8 GHz"]
    assert limit.get_linestyle() == "--"
    np.testing.assert_allclose(limit.get_xdata(), [2.0, 2.8])
    np.testing.assert_allclose(limit.get_ydata(), [-8.0, -8.0])
    gain_limit = curves(bottom)["limit, at 2.4 GHz"]
    np.testing.assert_allclose(gain_limit.get_ydata(), [15.0, 15.0])


def test_noise_figure_draws_transistors_solid_and_model_dashed():
    freq = np.array([1e9, 2.4e9, 5e9])
    model = datasheet.read_sweep_csv(MODEL_CASE)
    figure = datasheet.noise_figure({"tt": (freq, [8.0, 3.2, 9.0])},
                                    {"tt": model})
    (ax,) = figure.axes
    lines = curves(ax)
    assert lines["tt, transistors"].get_linestyle() == "-"
    np.testing.assert_allclose(lines["tt, transistors"].get_ydata(),
                               [8.0, 3.2, 9.0])
    assert lines["tt, model"].get_linestyle() == "--"
    np.testing.assert_allclose(lines["tt, model"].get_xdata(),
                               model[0] / 1e9)
    np.testing.assert_allclose(lines["limit, at 2.4 GHz"].get_ydata(),
                               [5.0, 5.0])
    assert ax.get_ylabel() == "Noise figure (dB)"


def test_noise_figure_needs_the_model_at_every_corner():
    freq = np.array([1e9, 2.4e9])
    sweep = (freq, [4.0, 3.0])
    with pytest.raises(MeasureError, match="no model curve at ss_hot"):
        datasheet.noise_figure({"tt": sweep, "ss_hot": sweep},
                               {"tt": sweep})


def test_stability_figure():
    freq = np.array([1e8, 1e10])
    z = np.concatenate([pad_z(0.5)] * 2)
    figure = datasheet.stability_figure({"ff_cold": (freq, z)})
    top, bottom = figure.axes[:2]
    assert top.get_yscale() == bottom.get_yscale() == "log"
    np.testing.assert_allclose(curves(top)["ff_cold"].get_ydata(),
                               [PAD6_K] * 2)
    np.testing.assert_allclose(curves(bottom)["ff_cold"].get_ydata(),
                               [PAD6_MU] * 2)
    limit = curves(top)["limit, K = 1"]
    assert limit.get_linestyle() == "--"
    np.testing.assert_allclose(limit.get_xdata(), [0.1, 10.0])
    np.testing.assert_allclose(limit.get_ydata(), [1.0, 1.0])


def test_supply_gain_figure():
    freq = np.array([1e6, 1e9])
    figure = datasheet.supply_gain_figure(
        {corner: (freq, np.array([0.1, 0.01])) for corner in
         datasheet.CORNERS})
    (ax,) = figure.axes
    lines = curves(ax)
    for corner in datasheet.CORNERS:
        np.testing.assert_allclose(lines[corner].get_ydata(), [-20, -40])
    np.testing.assert_allclose(lines["limit"].get_xdata(), [1.0, 1000.0])
    np.testing.assert_allclose(lines["limit"].get_ydata(), [-20.0, -20.0])
    assert ax.get_xlabel() == "Frequency (MHz)"


def test_figures_reject_an_unknown_corner():
    with pytest.raises(MeasureError, match="unknown corner"):
        datasheet.supply_gain_figure({"tt_sample_1": ([1e6], [0.1])})


# ---- Command line ----------------------------------------------------

def test_command_writes_every_image(tmp_path):
    write_run(tmp_path / "run")
    result = run_datasheet(tmp_path / "run", tmp_path / "img")
    assert result.returncode == 0, result.stderr
    assert sorted(os.listdir(tmp_path / "img")) == IMAGE_NAMES
    for name in IMAGE_NAMES:
        path = tmp_path / "img" / name
        assert path.read_bytes()[:8] == PNG_MAGIC
        assert path.stat().st_size < 120_000
        assert matplotlib.image.imread(str(path)).shape[:2] == (400, 640)


def test_command_fails_without_the_model(tmp_path):
    write_run(tmp_path / "run", model=False)
    result = run_datasheet(tmp_path / "run", tmp_path / "img")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("prance.datasheet: ")
    assert "model/tt/model_sweep.csv: file not found" in result.stderr
    assert "model bench" in result.stderr
    assert not (tmp_path / "img").exists()


@pytest.mark.parametrize("bench, name", [
    ("sparams", "zport2.txt"),
    ("psrr", "psrr.txt"),
    ("noise", "nf_sweep.csv"),
    ("model", "model_sweep.csv"),
])
def test_command_keeps_the_old_set_on_a_bad_input(tmp_path, bench, name):
    write_run(tmp_path / "run")
    out = tmp_path / "img"
    out.mkdir()
    (out / "s11_gain.png").write_bytes(b"earlier")

    # garble one file at the last corner, so that the rest were read
    path = tmp_path / "run" / "spec" / bench / "ff_hot" / name
    lines = path.read_text().splitlines()
    lines[2] = "1.0e9 garbled,?"
    path.write_text("\n".join(lines) + "\n")

    result = run_datasheet(tmp_path / "run", out)
    assert result.returncode == 1
    assert name in result.stderr
    assert os.listdir(out) == ["s11_gain.png"]
    assert (out / "s11_gain.png").read_bytes() == b"earlier"


def test_command_fails_on_a_missing_corner(tmp_path):
    write_run(tmp_path / "run", corners=datasheet.CORNERS[:4])
    result = run_datasheet(tmp_path / "run", tmp_path / "img")
    assert result.returncode == 1
    assert "sparams/ff_hot: run folder not found" in result.stderr
    assert not (tmp_path / "img").exists()


def test_limits_come_from_the_locked_file(tmp_path):
    assert datasheet.S11_MAX_DB == -8.0
    assert datasheet.NF_MAX_DB == 5.0
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]\nname = \n")
    with pytest.raises(MeasureError):
        datasheet.locked_limit("s11", "max", str(garbled))
    with pytest.raises(MeasureError, match="no min for row s11"):
        datasheet.locked_limit("s11", "min")
