# ----------------------------------------------------------------------
# test_settling.py  --  amplitude and DC settling after the gain edge
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import figures, run_post, write_wrdata
from prance import MeasureError
from prance import settling

F        = 2.4e9
EDGE     = 20e-9
TONE_END = 320e-9
DC_END   = 2e-6
BAND_DB  = 0.5


def uneven_time(stop, low, high, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(low, high, size=int(stop / low) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


# ---- Tone amplitude --------------------------------------------------

def tone_record(before, final, excess, tau, stop=TONE_END, seed=2):
    """Differential tone whose amplitude jumps at the edge from before to
    final * (1 + excess) and then decays to final with tau, over a DC
    step at each output."""
    time = uneven_time(stop, 4e-12, 10e-12, seed)
    after = time >= EDGE
    envelope = np.where(after, final * (1 + excess * np.exp(
        -(time - EDGE) / tau)), before)
    tone = envelope * np.cos(2 * math.pi * F * time + 0.4)
    drift = np.where(after, 0.3 * (1 - np.exp(-(time - EDGE) / 5e-9)), 0.0)
    return time, 0.5 + drift + tone / 2, 0.8 + drift / 2 - tone / 2


def band_crossing(excess, tau):
    """Time after the edge at which final * (1 + excess * exp(-t/tau))
    comes within BAND_DB of its value at the end.

    The end is the centre of the last 4-period window.
    """
    end = math.exp(-(TONE_END - 2 / F - EDGE) / tau)
    limit = 10 ** ((BAND_DB if excess > 0 else -BAND_DB) / 20)
    return tau * math.log(excess / (limit * (1 + excess * end) - 1))


@pytest.mark.parametrize("before, final, excess, tau", [
    (0.40, 0.10, 3.0, 30e-9),          # high to low gain, from above
    (0.10, 0.40, -0.75, 50e-9),        # low to high gain, from below
])
def test_amplitude_settles_at_the_known_time(before, final, excess, tau):
    time, outp, outn = tone_record(before, final, excess, tau)
    settle, step_db, amplitude = settling.amplitude_settling(
        time, outp, outn, F, EDGE, BAND_DB, 100e-9)
    assert settle == pytest.approx(band_crossing(excess, tau), abs=1e-9)
    end = final * (1 + excess * math.exp(-(TONE_END - 2 / F - EDGE) / tau))
    assert step_db == pytest.approx(20 * math.log10(end / before),
                                    abs=0.01)
    assert amplitude == pytest.approx(end, rel=1e-4)


def test_amplitude_settling_counts_from_the_edge():
    time, outp, outn = tone_record(0.4, 0.1, 3.0, 30e-9)
    early = settling.amplitude_settling(time, outp, outn, F, EDGE, BAND_DB,
                                        100e-9)[0]
    late = settling.amplitude_settling(time, outp, outn, F, EDGE + 5e-9,
                                       BAND_DB, 100e-9)[0]
    assert early - late == pytest.approx(5e-9, abs=1e-12)


def test_an_instant_step_settles_at_once():
    time, outp, outn = tone_record(0.4, 0.1, 0.0, 30e-9)
    settle, step_db, _ = settling.amplitude_settling(
        time, outp, outn, F, EDGE, BAND_DB, 100e-9)
    # only the windows across the edge are outside the band
    assert 0 <= settle < 4 / F
    assert step_db == pytest.approx(-12.04, abs=0.01)


def test_an_amplitude_that_never_settles_fails():
    time, outp, outn = tone_record(0.4, 0.1, 3.0, 200e-9)
    with pytest.raises(MeasureError, match="never settles"):
        settling.amplitude_settling(time, outp, outn, F, EDGE, BAND_DB,
                                    100e-9)


@pytest.mark.parametrize("start, stop", [(0.0, 100e-9), (21e-9, TONE_END)])
def test_a_short_tone_record_fails(start, stop):
    time, outp, outn = tone_record(0.4, 0.1, 3.0, 30e-9)
    keep = (time >= start) & (time <= stop)
    with pytest.raises(MeasureError, match="too short to judge"):
        settling.amplitude_settling(time[keep], outp[keep], outn[keep], F,
                                    EDGE, BAND_DB, 100e-9)


# ---- Mixer gate DC ---------------------------------------------------

def gate(time, step, tau, final=0.0):
    """Gate voltage that jumps by step at the edge and decays with tau
    to its final level."""
    return np.where(time >= EDGE, final + step * np.exp(
        -np.maximum(time - EDGE, 0) / tau), final)


def dc_time(seed=4):
    """Uneven grid with a point at the edge, as ngspice's breakpoint
    gives."""
    return np.union1d(uneven_time(DC_END, 0.5e-9, 2e-9, seed), [EDGE])


def dc_crossing(step, tau, tolerance=0.01):
    """Time after the edge at which step * exp(-t/tau) comes within the
    tolerance of its value at the end of the record."""
    end = step * math.exp(-(DC_END - EDGE) / tau)
    return tau * math.log(abs(step) / (tolerance + abs(end)))


def test_dc_settles_at_the_known_time():
    time = dc_time()
    settle, peak = settling.dc_settling(time, gate(time, 0.43, 243e-9),
                                        EDGE, 0.01, 300e-9, "gate")
    assert settle == pytest.approx(dc_crossing(0.43, 243e-9), abs=2e-9)
    assert peak == pytest.approx(0.43, rel=1e-3)


def test_a_falling_gate_settles_at_the_known_time():
    time = dc_time()
    settle, peak = settling.dc_settling(
        time, gate(time, -0.24, 150e-9, final=0.05), EDGE, 0.01, 300e-9,
        "gate")
    assert settle == pytest.approx(dc_crossing(-0.24, 150e-9), abs=2e-9)
    assert peak == pytest.approx(0.24, rel=1e-3)


def test_a_gate_that_never_settles_fails():
    time = dc_time()
    with pytest.raises(MeasureError, match="never settles"):
        settling.dc_settling(time, gate(time, 0.43, 800e-9), EDGE, 0.01,
                             300e-9, "gate")


def test_a_short_dc_record_fails():
    time = dc_time()
    keep = time <= 250e-9
    with pytest.raises(MeasureError, match="too short to judge"):
        settling.dc_settling(time[keep], gate(time[keep], 0.43, 50e-9),
                             EDGE, 0.01, 300e-9, "gate")


def test_last_exit_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    deviation = np.array([0.0, 3.0, -2.0, 0.5, 0.0])
    # from 2 outside at t = 2 to 0.5 at t = 3, 1 is crossed at t = 2 + 2/3
    assert settling.last_exit(time, deviation, 1.0) == pytest.approx(
        2 + 2 / 3)
    assert settling.last_exit(time, deviation, 5.0) is None


# ---- Post entry point ------------------------------------------------

def write_records(folder, tau_p, tau_n):
    time, outp, outn = tone_record(0.4, 0.1, 3.0, 30e-9)
    write_wrdata(folder / "modechange_tone.txt", "time", time,
                 [("v(outp)", outp), ("v(outn)", outn)])
    time = dc_time()
    write_wrdata(folder / "modechange_dc.txt", "time", time,
                 [("v(xmixp.gate)", gate(time, 0.43, tau_p)),
                  ("v(xmixn.gate)", gate(time, 0.24, tau_n))])


def post(folder, env=None, edge="20e-9"):
    return run_post(["modechange", "--dir", str(folder), "--edge", edge],
                    env=env)


@pytest.mark.parametrize("tau_p, tau_n", [(243e-9, 150e-9),
                                          (100e-9, 300e-9)])
def test_post_takes_the_slower_gate(tmp_path, tau_p, tau_n):
    write_records(tmp_path, tau_p, tau_n)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    settle_p = 1e9 * dc_crossing(0.43, tau_p)
    settle_n = 1e9 * dc_crossing(0.24, tau_n)
    assert got["dc_settle_p_ns"] == pytest.approx(settle_p, abs=2)
    assert got["dc_settle_n_ns"] == pytest.approx(settle_n, abs=2)
    assert got["dc_settle_ns"] == pytest.approx(max(settle_p, settle_n),
                                                abs=2)
    assert got["dc_step_p_mv"] == pytest.approx(430, rel=1e-2)
    assert got["dc_step_n_mv"] == pytest.approx(240, rel=1e-2)
    assert got["amp_settle_ns"] == pytest.approx(
        1e9 * band_crossing(3.0, 30e-9), abs=1)
    assert got["amp_step_db"] == pytest.approx(-12.04, abs=0.01)


def test_post_takes_the_edge_from_the_environment(tmp_path):
    write_records(tmp_path, 243e-9, 150e-9)
    result = post(tmp_path, env={"SIGNOFF_GAIN_EDGE": "25n"}, edge="1")
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["amp_settle_ns"] == pytest.approx(
        1e9 * band_crossing(3.0, 30e-9) - 5, abs=1)


def test_post_refuses_a_gate_that_never_settles(tmp_path):
    write_records(tmp_path, 243e-9, 900e-9)
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "mixer gate xmixn: never settles" in result.stderr


def test_post_refuses_a_missing_or_garbled_record(tmp_path):
    write_records(tmp_path, 243e-9, 150e-9)
    (tmp_path / "modechange_dc.txt").unlink()
    result = post(tmp_path)
    assert result.returncode != 0
    assert "modechange_dc.txt: file not found" in result.stderr

    write_records(tmp_path, 243e-9, 150e-9)
    path = tmp_path / "modechange_tone.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:30]]) + "\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"line {len(lines)} has" in result.stderr
