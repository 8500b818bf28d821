# ----------------------------------------------------------------------
# test_settling.py  --  amplitude and DC settling after the gain edge
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import figures, run_post, write_wrdata
from prance import MeasureError
from prance import settling

F           = 2.4e9
EDGE        = 20e-9
STEADY_END  = 20e-9
STEADY_FROM = 10e-9
TONE_END    = 252e-9
HOLD        = 30e-9
SPAN        = 230e-9
DC_END      = 2e-6
BAND_DB     = 0.5
MAX_STEP    = 20e-12


def uneven_time(stop, low, high, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(low, high, size=int(stop / low) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def even_time(stop, step):
    return np.linspace(0.0, stop, int(round(stop / step)) + 1)


# ---- Tone amplitude --------------------------------------------------

def tone_record(before, final, excess, tau, tail=0.0, tail_tau=600e-9,
                stop=TONE_END, seed=2, step=None):
    """Differential tone whose amplitude jumps at the edge from before to
    final * (1 + excess + tail) and then returns to final, the excess
    with tau and the tail with tail_tau, over a DC step at each
    output. The grid is uneven up to the deck's largest step, or even
    at step."""
    time = (even_time(stop, step) if step else
            uneven_time(stop, MAX_STEP / 2, MAX_STEP, seed))
    after = time >= EDGE
    since = np.maximum(time - EDGE, 0)
    envelope = np.where(after, final * (1 + excess * np.exp(-since / tau)
                                        + tail * np.exp(-since / tail_tau)),
                        before)
    tone = envelope * np.cos(2 * math.pi * F * time + 0.4)
    drift = np.where(after, 0.3 * (1 - np.exp(-since / 5e-9)), 0.0)
    return time, 0.5 + drift + tone / 2, 0.8 + drift / 2 - tone / 2


def steady_record(amplitude, drift_db=0.0, stop=STEADY_END, seed=3,
                  step=None):
    """Differential tone of a steady run, its amplitude moving by
    drift_db in dB over the record."""
    time = (even_time(stop, step) if step else
            uneven_time(stop, MAX_STEP / 2, MAX_STEP, seed))
    envelope = amplitude * 10 ** (drift_db * time / stop / 20)
    tone = envelope * np.cos(2 * math.pi * F * time + 1.1)
    return time, 0.5 + tone / 2, 0.8 - tone / 2


def band_crossing(excess, tau):
    """Time after the edge at which final * (1 + excess * exp(-t/tau))
    comes within BAND_DB of final."""
    limit = 10 ** ((BAND_DB if excess > 0 else -BAND_DB) / 20)
    return tau * math.log(excess / (limit - 1))


def amplitude_settling(time, outp, outn, final, edge=EDGE):
    return settling.amplitude_settling(time, outp, outn, F, edge, final,
                                       BAND_DB, HOLD, span=SPAN)


def steady_amplitude(time, outp, outn):
    return settling.steady_amplitude(time, outp, outn, F, STEADY_FROM,
                                     0.05)


@pytest.mark.parametrize("before, final, excess, tau", [
    (0.40, 0.10, 3.0, 30e-9),          # high to low gain, from above
    (0.10, 0.40, -0.75, 50e-9),        # low to high gain, from below
])
def test_amplitude_settles_at_the_known_time(before, final, excess, tau):
    time, outp, outn = tone_record(before, final, excess, tau)
    settle, step_db = amplitude_settling(time, outp, outn, final)
    assert settle == pytest.approx(band_crossing(excess, tau), abs=1e-9)
    assert step_db == pytest.approx(20 * math.log10(final / before),
                                    abs=0.01)


def test_steady_amplitude_is_the_tone_amplitude():
    time, outp, outn = steady_record(0.25)
    assert steady_amplitude(time, outp, outn) == pytest.approx(0.25,
                                                               rel=1e-4)


@pytest.mark.parametrize("before, final, excess, tau", [
    (0.40, 0.10, 3.0, 30e-9),
    (0.10, 0.40, -0.75, 50e-9),
])
def test_the_largest_step_of_the_deck_is_fine_enough(before, final, excess,
                                                      tau):
    time, outp, outn = steady_record(final, step=MAX_STEP)
    assert steady_amplitude(time, outp, outn) == pytest.approx(final,
                                                               rel=1e-4)
    time, outp, outn = tone_record(before, final, excess, tau,
                                   step=MAX_STEP)
    settle, step_db = amplitude_settling(time, outp, outn, final)
    assert settle == pytest.approx(band_crossing(excess, tau), abs=1e-9)
    assert step_db == pytest.approx(20 * math.log10(final / before),
                                    abs=0.01)


def test_a_coarser_step_fails():
    time, outp, outn = tone_record(0.4, 0.1, 3.0, 30e-9, step=25e-12)
    with pytest.raises(MeasureError, match="points per period"):
        amplitude_settling(time, outp, outn, 0.1)


def test_amplitude_settling_counts_from_the_edge():
    time, outp, outn = tone_record(0.4, 0.1, 3.0, 30e-9)
    early = amplitude_settling(time, outp, outn, 0.1)[0]
    late = settling.amplitude_settling(time, outp, outn, F, EDGE + 5e-9,
                                       0.1, BAND_DB, HOLD)[0]
    assert early - late == pytest.approx(5e-9, abs=1e-12)


def test_an_instant_step_settles_at_once():
    time, outp, outn = tone_record(0.4, 0.1, 0.0, 30e-9)
    settle, step_db = amplitude_settling(time, outp, outn, 0.1)
    # only the windows across the edge are outside the band
    assert 0 <= settle < 4 / F
    assert step_db == pytest.approx(-12.04, abs=0.01)


def test_an_amplitude_still_moving_at_the_end_fails():
    # A slow tail leaves the end of the record 0.74 dB short of the final
    # amplitude. Judged against its own last window the record would
    # pass, well inside 200 ns.
    time, outp, outn = tone_record(0.1, 0.4, -0.75, 30e-9, tail=-0.12)
    centres, amplitudes = settling.sliding_amplitude(time, outp - outn, F,
                                                     4, 1)
    level_db = 20 * np.log10(amplitudes)
    against_end, _ = settling.settle_time(centres, level_db, level_db[-1],
                                          EDGE, BAND_DB, HOLD, "end")
    assert against_end < 200e-9
    with pytest.raises(MeasureError, match="never settles"):
        amplitude_settling(time, outp, outn, 0.4)


def test_an_amplitude_that_never_settles_fails():
    time, outp, outn = tone_record(0.4, 0.1, 3.0, 200e-9)
    with pytest.raises(MeasureError, match="never settles"):
        amplitude_settling(time, outp, outn, 0.1)


def test_an_amplitude_that_settles_past_the_limit_fails():
    # in the band 205 ns after the edge, with less than the hold left
    time, outp, outn = tone_record(0.4, 0.1, 3.0, 205e-9 / math.log(
        3.0 / (10 ** (BAND_DB / 20) - 1)))
    with pytest.raises(MeasureError, match="never settles"):
        amplitude_settling(time, outp, outn, 0.1)


@pytest.mark.parametrize("drift_db", [0.2, -0.2])
def test_a_steady_run_that_still_moves_fails(drift_db):
    time, outp, outn = steady_record(0.25, drift_db=drift_db)
    with pytest.raises(MeasureError, match="still moving"):
        steady_amplitude(time, outp, outn)


def test_a_short_steady_run_fails():
    time, outp, outn = steady_record(0.25, stop=12e-9)
    with pytest.raises(MeasureError, match="too short to judge"):
        steady_amplitude(time, outp, outn)


@pytest.mark.parametrize("start, stop", [(0.0, 100e-9), (0.0, 240e-9),
                                         (21e-9, TONE_END)])
def test_a_short_tone_record_fails(start, stop):
    # 240 ns settles and holds, but ends short of the span
    time, outp, outn = tone_record(0.4, 0.1, 3.0, 30e-9)
    keep = (time >= start) & (time <= stop)
    with pytest.raises(MeasureError, match="too short to judge"):
        amplitude_settling(time[keep], outp[keep], outn[keep], 0.1)


# ---- Mixer gate DC ---------------------------------------------------

def gate(time, step, tau, rest=0.0):
    """Gate voltage that jumps by step at the edge and decays with tau
    back to its rest level."""
    return np.where(time >= EDGE, rest + step * np.exp(
        -np.maximum(time - EDGE, 0) / tau), rest)


def dc_time(seed=4):
    """Uneven grid with a point at the edge, as ngspice's breakpoint
    gives."""
    return np.union1d(uneven_time(DC_END, 0.5e-9, 2e-9, seed), [EDGE])


def dc_crossing(step, tau, tolerance=0.01):
    """Time after the edge at which step * exp(-t/tau) comes within the
    tolerance of the rest level."""
    return tau * math.log(abs(step) / tolerance)


def dc_settling(time, values):
    return settling.dc_settling(time, values, EDGE, 0.01, 300e-9, 1e-3,
                                "gate")


def test_dc_settles_at_the_known_time():
    time = dc_time()
    settle, peak = dc_settling(time, gate(time, 0.43, 243e-9))
    assert settle == pytest.approx(dc_crossing(0.43, 243e-9), abs=2e-9)
    assert peak == pytest.approx(0.43, rel=1e-3)


def test_a_falling_gate_settles_at_the_known_time():
    time = dc_time()
    settle, peak = dc_settling(time, gate(time, -0.24, 150e-9, rest=0.05))
    assert settle == pytest.approx(dc_crossing(-0.24, 150e-9), abs=2e-9)
    assert peak == pytest.approx(0.24, rel=1e-3)


def test_a_slow_tail_is_judged_against_the_rest_level():
    # The tail still stands 3.3 mV off at the end of the record. Taken as
    # the final value, the last point would give 730 ns.
    time = dc_time()
    settle, _ = dc_settling(time, gate(time, -0.03, 900e-9, rest=0.2))
    assert settle == pytest.approx(dc_crossing(-0.03, 900e-9), abs=2e-9)
    assert settle == pytest.approx(989e-9, abs=1e-9)


def test_a_gate_that_never_settles_fails():
    time = dc_time()
    with pytest.raises(MeasureError, match="never settles"):
        dc_settling(time, gate(time, 0.43, 800e-9))


def test_a_gate_that_moves_before_the_edge_fails():
    time = dc_time()
    values = gate(time, 0.43, 243e-9) + np.where(time < EDGE,
                                                 0.1 * time / EDGE, 0.0)
    with pytest.raises(MeasureError, match="no rest level"):
        dc_settling(time, values)


@pytest.mark.parametrize("start, stop", [(0.0, 250e-9), (19.5e-9, DC_END)])
def test_a_short_dc_record_fails(start, stop):
    time = dc_time()
    keep = (time >= start) & (time <= stop)
    with pytest.raises(MeasureError, match="too short to judge"):
        dc_settling(time[keep], gate(time[keep], 0.43, 50e-9))


def test_last_exit_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    deviation = np.array([0.0, 3.0, -2.0, 0.5, 0.0])
    # from 2 outside at t = 2 to 0.5 at t = 3, 1 is crossed at t = 2 + 2/3
    assert settling.last_exit(time, deviation, 1.0) == pytest.approx(
        2 + 2 / 3)
    assert settling.last_exit(time, deviation, 5.0) is None


# ---- Post entry point ------------------------------------------------

def write_records(folder, tau_p, tau_n, tail=0.0, tone_end=TONE_END):
    time, outp, outn = steady_record(0.1)
    write_wrdata(folder / "modechange_steady.txt", "time", time,
                 [("v(outp)", outp), ("v(outn)", outn)])
    time, outp, outn = tone_record(0.4, 0.1, 3.0, 30e-9, tail=tail,
                                   stop=tone_end)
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
    assert got["amp_final_v"] == pytest.approx(0.1, rel=1e-4)


def test_post_takes_the_edge_from_the_environment(tmp_path):
    # an edge at 1 s, past the end of every record, would fail
    write_records(tmp_path, 243e-9, 150e-9)
    result = post(tmp_path, env={"SIGNOFF_GAIN_EDGE": "20n"}, edge="1")
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["amp_settle_ns"] == pytest.approx(
        1e9 * band_crossing(3.0, 30e-9), abs=1)
    result = post(tmp_path, edge="1")
    assert result.returncode != 0


def test_post_refuses_a_gate_that_never_settles(tmp_path):
    write_records(tmp_path, 243e-9, 900e-9)
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "mixer gate xmixn: never settles" in result.stderr


def test_post_refuses_an_amplitude_short_of_the_steady_run(tmp_path):
    write_records(tmp_path, 243e-9, 150e-9, tail=0.1)
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "amplitude settling: never settles" in result.stderr


def test_post_refuses_a_short_tone_record(tmp_path):
    write_records(tmp_path, 243e-9, 150e-9, tone_end=240e-9)
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "amplitude settling: the record" in result.stderr
    assert "too short to judge" in result.stderr


@pytest.mark.parametrize("name", ["modechange_steady.txt",
                                  "modechange_tone.txt",
                                  "modechange_dc.txt"])
def test_post_refuses_a_missing_record(tmp_path, name):
    write_records(tmp_path, 243e-9, 150e-9)
    (tmp_path / name).unlink()
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{name}: file not found" in result.stderr


def test_post_refuses_a_garbled_record(tmp_path):
    write_records(tmp_path, 243e-9, 150e-9)
    path = tmp_path / "modechange_tone.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:30]]) + "\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"line {len(lines)} has" in result.stderr
