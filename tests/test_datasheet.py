# ----------------------------------------------------------------------
# test_datasheet.py  --  datasheet curves, figures and command line
# ----------------------------------------------------------------------
import csv
import math
import os
import shutil
import subprocess
import sys
from types import SimpleNamespace

import matplotlib.image
import numpy as np
import pytest
import skrf

from conftest import (ACTIVE_K, ACTIVE_MU, ACTIVE_S, CASES, PAD6_K,
                      PAD6_MU, REPO, embed, pad_s, write_wrdata)
from prance import MeasureError
from prance import datasheet
from prance.touchstone import STATE_SUFFIXES

PORTS       = ("v(ant)", "v(outp)", "v(outn)")
MODEL_CASE  = os.path.join(CASES, "datasheet_model_sweep.csv")
PNG_MAGIC   = b"\x89PNG\r\n\x1a\n"
IMAGE_NAMES = ["compression.png", "mode_change.png", "noise_figure.png",
               "s11_gain.png", "stability.png", "supply_gain.png"]
STEPS       = datasheet.post_options("compression")
CHANGE      = datasheet.post_options("modechange")

# Drops of the gain below the first step's. The drop passes 1 dB between
# -8 dBm (0.8 dB) and -6 dBm (1.2 dB), so the point is -7 dBm.
DROPS_DB   = [0, 0, 0, 0, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6, 2.0]
KNOWN_P1DB = -7.0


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


def write_compression(folder, drops=DROPS_DB, gain_db=12.0,
                      levels=(0.5, 0.75), logged=KNOWN_P1DB):
    """A compression record on the bench's step schedule, whose gain from
    the EMF falls by the given drops, and its post.log."""
    os.makedirs(folder, exist_ok=True)
    freq = STEPS.tone
    periods = STEPS.lead_periods + STEPS.steps * STEPS.dwell_periods
    time = np.linspace(0.0, periods / freq, int(periods) * 40 + 1)
    ends = np.array([STEPS.lead_periods + (k + 1) * STEPS.dwell_periods
                     for k in range(STEPS.steps)]) / freq
    step = np.minimum(np.searchsorted(ends, time), STEPS.steps - 1)
    power = -24.0 + 2.0 * step
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
    wave = np.sin(2 * np.pi * freq * time)
    output = emf * 10 ** ((gain_db - np.asarray(drops)[step]) / 20) * wave
    write_wrdata(os.path.join(folder, "compression.txt"), "time", time,
                 [("v(emf)", emf * wave),
                  ("v(outp)", levels[0] + output / 2),
                  ("v(outn)", levels[1] - output / 2)])
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write(f"p1db_dbm = {logged!r}\ngain_small_db = {gain_db}\n")


def write_mode_change(folder, before=0.1, after=0.025, gates=(0.2, -0.1),
                      start=0.0):
    """A mode-change pair of records: a tone whose differential amplitude
    steps from before to after at the edge, and mixer gates that jump
    by the given departures at the edge and decay with 50 ns."""
    os.makedirs(folder, exist_ok=True)
    freq, edge = CHANGE.tone, CHANGE.edge
    time = np.linspace(start, 60e-9, int((60e-9 - start) * freq) * 40 + 1)
    amplitude = np.where(time < edge, before, after)
    wave = amplitude * np.sin(2 * np.pi * freq * time)
    write_wrdata(os.path.join(folder, "modechange_tone.txt"), "time", time,
                 [("v(outp)", 0.6 + wave / 2), ("v(outn)", 0.8 - wave / 2)])

    # the target state alone, at its final amplitude
    steady = np.linspace(0.0, 60e-9, int(60e-9 * freq) * 40 + 1)
    wave = after * np.sin(2 * np.pi * freq * steady)
    write_wrdata(os.path.join(folder, "modechange_steady.txt"), "time",
                 steady, [("v(outp)", 0.6 + wave / 2),
                          ("v(outn)", 0.8 - wave / 2)])

    time = np.linspace(0.0, 1e-6, 500)
    decay = np.where(time < edge, 0.0, np.exp(-(time - edge) / 50e-9))
    write_wrdata(os.path.join(folder, "modechange_dc.txt"), "time", time,
                 [("v(xmixp.gate)", 0.01 + gates[0] * decay),
                  ("v(xmixn.gate)", -0.02 + gates[1] * decay)])


def write_run(run):
    """Every input of the datasheet in both states at each corner, from
    the known cases."""
    freq = np.array([1e8, 2.0e9, 2.4e9, 2.8e9, 1e10])
    psrr_freq = np.array([1e6, 1e7, 1e8, 1e9])
    for state in ("hg", "lg"):
        scale = 0.5 if state == "hg" else 0.25
        z = np.concatenate([pad_z(scale)] * 5)
        for number, corner in enumerate(datasheet.CORNERS):
            def folder(bench):
                path = os.path.join(run, "spec", bench,
                                    corner + STATE_SUFFIXES[bench][state])
                os.makedirs(path, exist_ok=True)
                return path

            for k in range(3):
                write_wrdata(os.path.join(folder("sparams"),
                                          f"zport{k + 1}.txt"),
                             "frequency", freq,
                             [(PORTS[j], z[:, j, k]) for j in range(3)])
            write_wrdata(os.path.join(folder("psrr"), "psrr.txt"),
                         "frequency", psrr_freq,
                         [("v(outp)", np.full(4, 0.02 + 0.01j)),
                          ("v(outn)", np.full(4, -0.01j * number))])
            write_csv(os.path.join(folder("noise"), "nf_sweep.csv"), freq,
                      [20.0, 4.0, 3.0 + 0.1 * number, 4.0, 18.0])
            write_compression(folder("compression"))
            write_mode_change(folder("modechange"))
    for corner in datasheet.CORNERS:
        for suffix in ("", "_gain_low_1"):
            folder = os.path.join(run, "spec", "model", corner + suffix)
            os.makedirs(folder)
            shutil.copy(MODEL_CASE, os.path.join(folder,
                                                 "model_sweep.csv"))


@pytest.fixture(scope="module")
def known_run(tmp_path_factory):
    run = tmp_path_factory.mktemp("known") / "run"
    write_run(run)
    return run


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


def both(value_hg, value_lg=None):
    """Plot input with an HG and an LG entry at tt."""
    return {"hg": {"tt": value_hg},
            "lg": {"tt": value_hg if value_lg is None else value_lg}}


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


def test_gate_departure_takes_the_larger_gate_in_either_order():
    # xmixp leads at the first two points and xmixn at the last two.
    first = np.array([0.30, -0.02, 0.001, 0.0])
    second = np.array([-0.10, 0.01, -0.004, 0.002])
    expected = [0.30, 0.02, 0.004, 0.002]
    np.testing.assert_allclose(
        datasheet.gate_departure([first, second]), expected)
    np.testing.assert_allclose(
        datasheet.gate_departure([second, first]), expected)
    with pytest.raises(MeasureError, match="3 curves, need 2"):
        datasheet.gate_departure([first, second, first])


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


# ---- Post figures and options ----------------------------------------

def test_post_figures_read_back(tmp_path):
    (tmp_path / "post.log").write_text(
        "\namp_settle_ns = 113.8\ndc_step_p_mv = -2.5e1\n")
    assert datasheet.read_figures(str(tmp_path)) == {
        "amp_settle_ns": 113.8, "dc_step_p_mv": -25.0}


@pytest.mark.parametrize("text, message", [
    ("", "no figures"),
    ("p1db_dbm = -10.5\nSIGNOFF warning\n", "line 2 is not 'name = "),
    ("p1db_dbm = nan\n", "line 1"),
    ("p1db_dbm -10.5\n", "line 1"),
    (" = -10.5\n", "line 1"),
])
def test_garbled_post_figures_fail(tmp_path, text, message):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(MeasureError, match=message):
        datasheet.read_figures(str(tmp_path))


def test_missing_post_figures_fail(tmp_path):
    with pytest.raises(MeasureError, match="post.log: file not found"):
        datasheet.read_figures(str(tmp_path))


def test_post_options_follow_the_configuration():
    assert (STEPS.tone, STEPS.steps, STEPS.lead_periods,
            STEPS.dwell_periods, STEPS.fit_periods) == (2.4e9, 12, 24, 8, 5)
    assert CHANGE.edge == 20e-9
    assert CHANGE.band_db == 0.5 and CHANGE.dc_band == 10e-3


@pytest.mark.parametrize("post, message", [
    (None, "no single post command for bench compression"),
    ("python3 -m prance.post ac", "is not prance.post compression"),
    ("python3 -m prance.post compression --steps twelve",
     "does not parse.*--steps"),
    ("python3 -m prance.post compression --steps 12", "does not parse"),
])
def test_bad_post_options_fail(tmp_path, post, message):
    path = tmp_path / "config.toml"
    text = '[[bench]]\nname = "compression"\n'
    if post is not None:
        text += f'post = "{post}"\n'
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        datasheet.post_options("compression", str(path))


# ---- Compression runs ------------------------------------------------

def test_compression_run_gives_its_known_point(tmp_path):
    write_compression(tmp_path, levels=(0.54, 0.78))
    run = datasheet.read_compression(str(tmp_path), STEPS)
    np.testing.assert_allclose(run.power_dbm, np.arange(-24.0, -1.0, 2.0),
                               atol=1e-9)
    np.testing.assert_allclose(run.gain_db, 12.0 - np.array(DROPS_DB),
                               atol=1e-6)
    assert run.p1db_dbm == pytest.approx(KNOWN_P1DB, abs=1e-6)
    assert run.gain_small_db == pytest.approx(12.0, abs=1e-6)
    assert (run.outp_dc_v, run.outn_dc_v) == pytest.approx((0.54, 0.78))


def test_compression_point_moves_with_the_drops(tmp_path):
    # 1 dB at the eighth step exactly (-10 dBm).
    drops = [0, 0, 0, 0, 0.2, 0.4, 0.6, 1.0, 1.5, 2, 3, 4]
    write_compression(tmp_path, drops, logged=-10.0)
    run = datasheet.read_compression(str(tmp_path), STEPS)
    assert run.p1db_dbm == pytest.approx(-10.0, abs=1e-6)


def test_compression_point_must_match_the_run(tmp_path):
    write_compression(tmp_path, logged=-9.0)
    with pytest.raises(MeasureError, match="-7.000 dBm against the run's "
                                           "-9.000 dBm"):
        datasheet.read_compression(str(tmp_path), STEPS)


def test_compression_on_another_schedule_fails(tmp_path):
    write_compression(tmp_path)
    other = SimpleNamespace(**vars(STEPS))
    other.dwell_periods = 6
    with pytest.raises(MeasureError, match="not one clean tone"):
        datasheet.read_compression(str(tmp_path), other)


def test_compression_that_never_compresses_fails(tmp_path):
    write_compression(tmp_path, drops=[0] * 11 + [0.5])
    with pytest.raises(MeasureError, match="never falls by 1 dB"):
        datasheet.read_compression(str(tmp_path), STEPS)


def test_compression_record_must_start_at_the_operating_point(tmp_path):
    write_compression(tmp_path)
    path = tmp_path / "compression.txt"
    lines = path.read_text().splitlines()
    cells = lines[1].split()
    cells[1] = "1.0e-3"
    lines[1] = " " + " ".join(cells)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="operating point"):
        datasheet.read_compression(str(tmp_path), STEPS)


def test_compression_without_its_log_fails(tmp_path):
    write_compression(tmp_path)
    os.unlink(tmp_path / "post.log")
    with pytest.raises(MeasureError, match="post.log: file not found"):
        datasheet.read_compression(str(tmp_path), STEPS)
    (tmp_path / "post.log").write_text("gain_small_db = 12\n")
    with pytest.raises(MeasureError, match="no p1db_dbm"):
        datasheet.read_compression(str(tmp_path), STEPS)


# ---- Mode-change runs ------------------------------------------------

def test_mode_change_curves_of_a_known_step(tmp_path):
    write_mode_change(tmp_path, before=0.1, after=0.025)
    change = datasheet.read_mode_change(str(tmp_path), CHANGE)

    # Windows wholly before the edge read 12.04 dB, after it 0 dB.
    time, departure = change["amplitude"]
    window = CHANGE.window_periods / CHANGE.tone
    before = time + window / 2 <= 0
    after = time - window / 2 >= 0
    assert before.sum() > 10 and after.sum() > 10
    np.testing.assert_allclose(departure[before], 20 * math.log10(4),
                               atol=1e-6)
    np.testing.assert_allclose(departure[after], 0.0, atol=1e-6)

    # The gates jump by 0.2 V and -0.1 V at the edge and decay with 50 ns.
    time, gates = change["gates"]
    after = time > 0
    decay = np.exp(-time[after] / 50e-9)
    np.testing.assert_allclose(gates[:, after],
                               np.outer([0.2, -0.1], decay), atol=1e-7)
    np.testing.assert_allclose(gates[:, ~after], 0.0, atol=1e-7)
    np.testing.assert_allclose(gates[:, -1], [0.0, 0.0], atol=1e-8)


def test_mode_change_record_must_cover_the_edge(tmp_path):
    write_mode_change(tmp_path, start=25e-9)
    with pytest.raises(MeasureError, match="does not cover the edge"):
        datasheet.read_mode_change(str(tmp_path), CHANGE)


@pytest.mark.parametrize("name", ["modechange_tone.txt",
                                  "modechange_dc.txt"])
def test_mode_change_without_a_record_fails(tmp_path, name):
    write_mode_change(tmp_path)
    os.unlink(tmp_path / name)
    with pytest.raises(MeasureError, match=f"{name}: file not found"):
        datasheet.read_mode_change(str(tmp_path), CHANGE)


def test_mode_change_without_a_tone_fails(tmp_path):
    write_mode_change(tmp_path, before=0.0, after=0.0)
    with pytest.raises(MeasureError, match="no tone"):
        datasheet.read_mode_change(str(tmp_path), CHANGE)


# ---- Figures ---------------------------------------------------------

def test_s11_gain_figure_draws_both_states():
    freq = np.array([2.0e9, 2.4e9])
    lg = gain_z()
    lg[:, 1, 0], lg[:, 2, 0] = 75, -50
    figure = datasheet.s11_gain_figure(both((freq, gain_z()), (freq, lg)))
    top, bottom = figure.axes[:2]
    assert top.get_ylabel() == "S11 (dB)"
    assert "(dB)" in bottom.get_ylabel()
    assert bottom.get_xlabel() == "Frequency (GHz)"
    assert bottom.get_xscale() == "log"

    lines = curves(top)
    np.testing.assert_allclose(lines["tt, HG"].get_xdata(), [2.0, 2.4])
    assert lines["tt, HG"].get_ydata()[1] == pytest.approx(
        20 * math.log10(0.5))
    assert lines["tt, HG"].get_linestyle() == "-"
    assert lines["tt, LG"].get_linestyle() == "--"
    gains = curves(bottom)
    np.testing.assert_allclose(gains["tt, HG"].get_ydata(),
                               [20.0, 20 * math.log10(500 / 150)])
    np.testing.assert_allclose(gains["tt, LG"].get_ydata(),
                               [20 * math.log10(125 / 50),
                                20 * math.log10(125 / 150)])

    # S11 has one limit for both states, the gain an HG limit alone.
    limit = lines["limit, 2.0 to 2.8 GHz"]
    assert limit.get_linestyle() == "--"
    np.testing.assert_allclose(limit.get_xdata(), [2.0, 2.8])
    np.testing.assert_allclose(limit.get_ydata(), [-8.0, -8.0])
    np.testing.assert_allclose(gains["HG limit, at 2.4 GHz"].get_ydata(),
                               [15.0, 15.0])
    assert not any(label.startswith("LG limit") for label in gains)


@pytest.mark.parametrize("present, missing", [("hg", "LG"), ("lg", "HG")])
def test_figures_need_both_states(present, missing):
    sweep = (np.array([1e6, 1e9]), np.array([0.1, 0.01]))
    with pytest.raises(MeasureError, match=f"no {missing} curves"):
        datasheet.supply_gain_figure({present: {"tt": sweep}})


def test_figures_reject_an_unknown_corner_or_state():
    sweep = ([1e6], [0.1])
    with pytest.raises(MeasureError, match="unknown corner"):
        datasheet.supply_gain_figure(both(sweep) | {
            "lg": {"tt_sample_1": sweep}})
    with pytest.raises(MeasureError, match="unknown state"):
        datasheet.supply_gain_figure(both(sweep) | {"gain_low_1": {}})


def test_noise_figure_has_a_panel_per_state():
    freq = np.array([1e9, 2.4e9, 5e9])
    model = datasheet.read_sweep_csv(MODEL_CASE)
    figure = datasheet.noise_figure(
        both((freq, [8.0, 3.2, 9.0]), (freq, [18.0, 12.5, 19.0])),
        {"hg": {"tt": model}, "lg": {"tt": model}})
    top, bottom = figure.axes[:2]
    lines = curves(top)
    assert lines["tt, HG, transistors"].get_linestyle() == "-"
    np.testing.assert_allclose(lines["tt, HG, transistors"].get_ydata(),
                               [8.0, 3.2, 9.0])
    assert lines["tt, HG, model"].get_linestyle() == "--"
    assert lines["tt, HG, model"].get_linewidth() == 1.0
    np.testing.assert_allclose(lines["tt, HG, model"].get_xdata(),
                               model[0] / 1e9)
    np.testing.assert_allclose(lines["limit, at 2.4 GHz"].get_ydata(),
                               [5.0, 5.0])
    assert "HG" in top.get_ylabel()

    lines = curves(bottom)
    np.testing.assert_allclose(lines["tt, LG, transistors"].get_ydata(),
                               [18.0, 12.5, 19.0])
    np.testing.assert_allclose(lines["limit, at 2.4 GHz"].get_ydata(),
                               [15.0, 15.0])
    assert lines["tt, LG, model"].get_linestyle() == "--"
    assert "LG" in bottom.get_ylabel()


def test_noise_figure_needs_the_model_at_every_corner_of_both_states():
    sweep = (np.array([1e9, 2.4e9]), [4.0, 3.0])
    noise = {"hg": {"tt": sweep, "ss_hot": sweep}, "lg": {"tt": sweep}}
    with pytest.raises(MeasureError, match=r"no model curve at ss_hot \(HG\)"):
        datasheet.noise_figure(noise, {"hg": {"tt": sweep},
                                       "lg": {"tt": sweep}})
    with pytest.raises(MeasureError, match=r"no model curve at tt \(LG\)"):
        datasheet.noise_figure(noise, {"hg": {"tt": sweep,
                                              "ss_hot": sweep}})


def test_stability_figure():
    freq = np.array([1e8, 1e10])
    z = np.concatenate([pad_z(0.5)] * 2)
    figure = datasheet.stability_figure({"hg": {"ff_cold": (freq, z)},
                                         "lg": {"ff_cold": (freq, z)}})
    top, bottom = figure.axes[:2]
    assert top.get_yscale() == bottom.get_yscale() == "log"
    for state in ("HG", "LG"):
        np.testing.assert_allclose(
            curves(top)[f"ff_cold, {state}"].get_ydata(), [PAD6_K] * 2)
        np.testing.assert_allclose(
            curves(bottom)[f"ff_cold, {state}"].get_ydata(), [PAD6_MU] * 2)
    limit = curves(top)["limit, K = 1"]
    assert limit.get_linestyle() == "--"
    np.testing.assert_allclose(limit.get_xdata(), [0.1, 10.0])
    np.testing.assert_allclose(limit.get_ydata(), [1.0, 1.0])


def test_supply_gain_figure():
    freq = np.array([1e6, 1e9])
    figure = datasheet.supply_gain_figure(
        {"hg": {corner: (freq, np.array([0.1, 0.01]))
                for corner in datasheet.CORNERS},
         "lg": {"tt": (freq, np.array([0.01, 0.1]))}})
    (ax,) = figure.axes
    lines = curves(ax)
    for corner in datasheet.CORNERS:
        np.testing.assert_allclose(lines[f"{corner}, HG"].get_ydata(),
                                   [-20, -40])
    np.testing.assert_allclose(lines["tt, LG"].get_ydata(), [-40, -20])
    limit = lines["limit, 1 MHz to 1 GHz"]
    np.testing.assert_allclose(limit.get_xdata(), [1.0, 1000.0])
    np.testing.assert_allclose(limit.get_ydata(), [-20.0, -20.0])
    assert ax.get_xlabel() == "Frequency (MHz)"


def test_compression_figure_marks_the_point(tmp_path):
    write_compression(tmp_path / "hg")
    write_compression(tmp_path / "lg", gain_db=0.0)
    runs = both(datasheet.read_compression(str(tmp_path / "hg"), STEPS),
                datasheet.read_compression(str(tmp_path / "lg"), STEPS))
    figure = datasheet.compression_figure(runs)
    (ax,) = figure.axes
    lines = curves(ax)
    np.testing.assert_allclose(lines["tt, HG"].get_xdata(),
                               np.arange(-24.0, -1.0, 2.0), atol=1e-9)
    np.testing.assert_allclose(lines["tt, LG"].get_ydata(),
                               -np.array(DROPS_DB), atol=1e-6)
    point = lines["tt, HG, 1 dB point"]
    np.testing.assert_allclose(point.get_xdata(), [KNOWN_P1DB], atol=1e-6)
    np.testing.assert_allclose(point.get_ydata(), [11.0], atol=1e-6)
    np.testing.assert_allclose(lines["tt, LG, 1 dB point"].get_ydata(),
                               [-1.0], atol=1e-6)
    np.testing.assert_allclose(lines["LG limit, -8 dBm"].get_xdata(),
                               [-8.0, -8.0])
    np.testing.assert_allclose(lines["HG stretch, -10 dBm"].get_xdata(),
                               [-10.0, -10.0])
    assert ax.get_xlabel() == "Available input power (dBm)"


def test_mode_change_figure_plots_departures(tmp_path):
    amplitude = (np.array([-1e-8, 0.0, 1e-7]), np.array([12.0, -3.0, 0.0]))
    gates = (np.array([0.0, 1e-7, 2e-6]),
             np.array([[0.3, -0.001, 0.0], [-0.1, 0.02, 0.0]]))
    change = {"amplitude": amplitude, "gates": gates}
    figure = datasheet.mode_change_figure(both(change))
    top, bottom = figure.axes[:2]
    lines = curves(top)
    np.testing.assert_allclose(lines["tt, LG"].get_xdata(), [-10, 0, 100])
    np.testing.assert_allclose(lines["tt, LG"].get_ydata(), [12, 3, 0])
    np.testing.assert_allclose(lines["band, 0.5"].get_ydata(), [0.5, 0.5])
    np.testing.assert_allclose(lines["limit, 200 ns"].get_xdata(),
                               [200, 200])
    lines = curves(bottom)
    np.testing.assert_allclose(lines["tt, HG"].get_xdata(), [0, 100, 2000])
    np.testing.assert_allclose(lines["tt, HG"].get_ydata(), [300, 20, 0])
    np.testing.assert_allclose(lines["band, 10"].get_ydata(), [10, 10])
    np.testing.assert_allclose(lines["limit, 1500 ns"].get_xdata(),
                               [1500, 1500])


# ---- Command line ----------------------------------------------------

def test_command_writes_every_image(known_run, tmp_path):
    result = run_datasheet(known_run, tmp_path / "img")
    assert result.returncode == 0, result.stderr
    assert sorted(os.listdir(tmp_path / "img")) == IMAGE_NAMES
    for name in IMAGE_NAMES:
        path = tmp_path / "img" / name
        assert path.read_bytes()[:8] == PNG_MAGIC
        assert path.stat().st_size < 100_000
        assert matplotlib.image.imread(str(path)).shape[:2] == (400, 640)

    # the paths, then the 1 dB points and DC levels by state and corner
    lines = result.stdout.splitlines()
    assert sorted(os.path.basename(line) for line in lines[:6]) \
        == IMAGE_NAMES
    assert lines[6].split()[:3] == ["state", "corner", "P1dB"]
    assert lines[7].split() == ["HG", "tt", "-7.00", "0.500", "0.750"]
    assert lines[12].split()[:2] == ["LG", "tt"]
    assert len(lines) == 17


def test_command_fails_without_the_model(known_run, tmp_path):
    run = tmp_path / "run"
    shutil.copytree(known_run, run)
    shutil.rmtree(run / "spec" / "model")
    result = run_datasheet(run, tmp_path / "img")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("prance.datasheet: ")
    assert "model/tt/model_sweep.csv: file not found" in result.stderr
    assert "model bench" in result.stderr
    assert not (tmp_path / "img").exists()


@pytest.mark.parametrize("folder, name", [
    ("sparams/ff_hot", "zport2.txt"),
    ("sparams/ff_hot_gain_low_1", "zport1.txt"),
    ("psrr/ff_hot_gain_low_1", "psrr.txt"),
    ("noise/ff_hot_gain_low_1", "nf_sweep.csv"),
    ("compression/ff_hot_gain_low_0", "compression.txt"),
    ("compression/ff_hot_gain_low_1", "post.log"),
    ("modechange/ff_hot_gain_low_1", "modechange_dc.txt"),
    ("model/ff_hot", "model_sweep.csv"),
])
def test_command_keeps_the_old_set_on_a_bad_input(known_run, tmp_path,
                                                  folder, name):
    run = tmp_path / "run"
    shutil.copytree(known_run, run)
    out = tmp_path / "img"
    out.mkdir()
    (out / "s11_gain.png").write_bytes(b"earlier")

    # garble one file at the last corner, so that the rest were read
    path = run / "spec" / folder / name
    lines = path.read_text().splitlines()
    lines[min(2, len(lines) - 1)] = "1.0e9 garbled,?"
    path.write_text("\n".join(lines) + "\n")

    result = run_datasheet(run, out)
    assert result.returncode == 1
    assert result.stdout == ""
    assert name in result.stderr
    assert os.listdir(out) == ["s11_gain.png"]
    assert (out / "s11_gain.png").read_bytes() == b"earlier"


@pytest.mark.parametrize("folder", [
    "sparams/ff_hot", "noise/tt_gain_low_1", "compression/ss_hot_gain_low_0",
    "modechange/ff_cold_gain_low_1",
])
def test_command_fails_on_a_missing_run(known_run, tmp_path, folder):
    run = tmp_path / "run"
    shutil.copytree(known_run, run)
    shutil.rmtree(run / "spec" / folder)
    result = run_datasheet(run, tmp_path / "img")
    assert result.returncode == 1
    assert f"{folder}: run folder not found" in result.stderr
    assert not (tmp_path / "img").exists()


def test_hg_folder_does_not_stand_in_for_lg(known_run, tmp_path):
    # Only the bare HG folder is left for psrr at tt.
    run = tmp_path / "run"
    shutil.copytree(known_run, run)
    shutil.rmtree(run / "spec" / "psrr" / "tt_gain_low_1")
    result = run_datasheet(run, tmp_path / "img")
    assert result.returncode == 1
    assert "psrr/tt_gain_low_1: run folder not found" in result.stderr


def test_limits_come_from_the_sign_off_files(tmp_path):
    assert datasheet.S11_MAX_DB == {"hg": -8.0, "lg": -8.0}
    assert datasheet.NF_MAX_DB == {"hg": 5.0, "lg": 15.0}
    assert datasheet.P1DB_MIN_DBM == {"hg": -10.0, "lg": -8.0}
    assert datasheet.AMPLITUDE_MAX_NS == 200.0
    assert datasheet.GATE_DC_MAX_NS == 1500.0
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]\nname = \n")
    with pytest.raises(MeasureError):
        datasheet.row_limit("s11", "max", str(garbled))
    with pytest.raises(MeasureError, match="no min for row s11"):
        datasheet.row_limit("s11", "min")
    with pytest.raises(MeasureError, match="no max for row lg_nf"):
        datasheet.row_limit("lg_nf", "max")
