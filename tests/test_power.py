# ----------------------------------------------------------------------
# test_power.py  --  power-down, turn-off and wake-up figures
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import figures, run_post, write_wrdata
from prance import MeasureError, power, wakeup

EDGE   = 20e-9
ON     = 11.4e-3
LEAK   = 2.5e-9
TAU    = 80e-9
LINES  = ("vbcg", "vbcas", "vbsf", "biasa", "biasb", "vbsw", "vbdump")


def post(bench, folder, *extra):
    return run_post([bench, "--dir", str(folder), "--edge", str(EDGE),
                     *extra])


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr, result.stderr


# ---- Records ---------------------------------------------------------

def turn_off_record(stop=5e-6, step=5e-9, on=ON, leak=LEAK, tau=TAU):
    """vdd-pin current that decays from on to leak after the edge."""
    time = np.arange(0.0, stop + step / 2, step)
    after = np.clip(time - EDGE, 0.0, None)
    current = np.where(time < EDGE, on,
                       leak + (on - leak) * np.exp(-after / tau))
    return time, current


def known_turn_off(on=ON, leak=LEAK, tau=TAU, threshold=10e-6):
    return tau * math.log((on - leak) / (threshold - leak))


def write_powerdown(folder, levels=None, **record):
    time, current = turn_off_record(**record)
    levels = levels or {}
    vectors = [("i(v.xsupply.vpin)", current)]
    for line in LINES:
        vectors.append((f"v(xdut.{line})",
                        np.full(time.size, levels.get(line, 1e-6))))
    write_wrdata(folder / "powerdown.txt", "time", time, vectors)


def wake_record(stop=3.5e-6, step=5e-9, start=LEAK, taus=(200e-9, 300e-9),
                steps=(1.4, -0.9)):
    """Mixer gates that step at the edge and decay back to 0 V, with the
    supply current rising from start to ON."""
    time = np.arange(0.0, stop + step / 2, step)
    after = np.clip(time - EDGE, 0.0, None)
    current = np.where(time < EDGE, start, ON)
    gates = [np.where(time < EDGE, 0.0, size * np.exp(-after / tau))
             for size, tau in zip(steps, taus)]
    return time, current, gates


def write_wakeup(folder, **record):
    time, current, (gate_p, gate_n) = wake_record(**record)
    write_wrdata(folder / "wakeup_dc.txt", "time", time,
                 [("i(v.xsupply.vpin)", current), ("v(xmixp.gate)", gate_p),
                  ("v(xmixn.gate)", gate_n)])


# ---- Turn-off --------------------------------------------------------

def test_turn_off_time_is_known():
    time, current = turn_off_record(step=0.5e-9)
    settle = power.turn_off_time(time, current, EDGE, 10e-6, 1e-6)
    assert settle == pytest.approx(known_turn_off(), rel=2e-3)


def test_turn_off_refuses_a_record_that_starts_off():
    time, current = turn_off_record(on=5e-6)
    with pytest.raises(MeasureError, match="does not start on"):
        power.turn_off_time(time, current, EDGE, 10e-6, 1e-6)


def test_turn_off_refuses_a_record_that_never_settles():
    time, current = turn_off_record(leak=20e-6)
    with pytest.raises(MeasureError, match="never settles"):
        power.turn_off_time(time, current, EDGE, 10e-6, 1e-6)


def test_end_mean_reads_only_the_end():
    time = np.linspace(0.0, 5e-6, 1001)
    current = np.where(time < 4.5e-6, 3e-6, 0.4e-6)
    assert power.end_mean(time, current, 0.4e-6, "x") == \
        pytest.approx(0.4e-6)


def test_end_mean_refuses_a_short_record():
    time = np.linspace(0.0, 0.1e-6, 11)
    with pytest.raises(MeasureError, match="shorter"):
        power.end_mean(time, np.zeros(11), 0.5e-6, "x")


def test_end_mean_refuses_a_value_that_is_not_a_number():
    time = np.linspace(0.0, 5e-6, 11)
    values = np.zeros(11)
    values[4] = np.nan
    with pytest.raises(MeasureError, match="not a number"):
        power.end_mean(time, values, 0.5e-6, "x")


@pytest.mark.parametrize("order", [("vbcg", "vbsf"), ("vbsf", "vbcg")])
def test_worst_line_in_both_orders(order):
    levels = {order[0]: 0.003, order[1]: -0.041}
    assert power.worst_line(levels) == (order[1], pytest.approx(0.041))


def test_worst_line_refuses_nan():
    with pytest.raises(MeasureError, match="vbcg"):
        power.worst_line({"vbcg": float("nan"), "vbsf": 0.0})


# ---- Power-down bench ------------------------------------------------

def test_powerdown_figures(tmp_path):
    write_powerdown(tmp_path, levels={"vbsf": 0.012, "vbcas": -0.004})
    result = post("powerdown", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["pd_current_ua"] == pytest.approx(LEAK * 1e6, rel=1e-3)
    assert values["turnoff_ns"] == pytest.approx(known_turn_off() * 1e9,
                                                 rel=0.05)
    assert values["line_max_mv"] == pytest.approx(12.0, rel=1e-9)


def test_powerdown_missing_line_fails(tmp_path):
    time, current = turn_off_record()
    write_wrdata(tmp_path / "powerdown.txt", "time", time,
                 [("i(v.xsupply.vpin)", current)])
    assert_fails(post("powerdown", tmp_path), "v(xdut.vbcg)")


def test_powerdown_missing_record_fails(tmp_path):
    assert_fails(post("powerdown", tmp_path), "powerdown.txt")


def test_powerdown_garbled_record_fails(tmp_path):
    write_powerdown(tmp_path)
    (tmp_path / "powerdown.txt").write_text("time i(v.xsupply.vpin)\n0 x\n")
    result = post("powerdown", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# ---- Wake-up, DC -----------------------------------------------------

def test_wakeup_dc_settling_is_known(tmp_path):
    write_wakeup(tmp_path)
    result = post("wakeup", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    known_p = 200e-9 * math.log(1.4 / 10e-3)
    known_n = 300e-9 * math.log(0.9 / 10e-3)
    assert values["dc_settle_p_ns"] == pytest.approx(known_p * 1e9, rel=0.01)
    assert values["dc_settle_n_ns"] == pytest.approx(known_n * 1e9, rel=0.01)
    assert values["dc_settle_ns"] == pytest.approx(known_n * 1e9, rel=0.01)
    assert values["on_current_ma"] == pytest.approx(ON * 1e3)


@pytest.mark.parametrize("taus", [(400e-9, 150e-9), (150e-9, 400e-9)])
def test_wakeup_dc_takes_the_slower_gate_in_both_orders(tmp_path, taus):
    write_wakeup(tmp_path, taus=taus, steps=(1.0, 1.0))
    values = figures(post("wakeup", tmp_path).stdout)
    known = 400e-9 * math.log(1.0 / 10e-3)
    assert values["dc_settle_ns"] == pytest.approx(known * 1e9, rel=0.01)


def test_wakeup_refuses_a_start_out_of_power_down(tmp_path):
    write_wakeup(tmp_path, start=ON)
    assert_fails(post("wakeup", tmp_path), "does not start in power-down")


def test_wakeup_refuses_a_gate_that_never_settles(tmp_path):
    write_wakeup(tmp_path, taus=(200e-9, 1.5e-6))
    assert_fails(post("wakeup", tmp_path), "never settles")


def test_wakeup_missing_record_fails(tmp_path):
    assert_fails(post("wakeup", tmp_path), "wakeup_dc.txt")


# ---- Wake-up, tone ---------------------------------------------------

def write_wakeup_tone(folder, tau=60e-9, start=LEAK, final=0.09,
                      stop=1.07e-6, step=20e-12):
    steady = np.arange(0.0, 20e-9 + step / 2, step)
    swing = final / 2 * np.sin(2 * np.pi * 2.4e9 * steady)
    write_wrdata(folder / "wakeup_steady.txt", "time", steady,
                 [("v(outp)", 0.6 + swing), ("v(outn)", 0.7 - swing)])
    time = np.arange(0.0, stop + step / 2, step)
    after = np.clip(time - EDGE, 0.0, None)
    amplitude = np.where(time < EDGE, 1e-6,
                         final * (1 - np.exp(-after / tau)) + 1e-6)
    swing = amplitude / 2 * np.sin(2 * np.pi * 2.4e9 * time)
    current = np.where(time < EDGE, start, ON)
    write_wrdata(folder / "wakeup_tone.txt", "time", time,
                 [("v(outp)", 0.6 + swing), ("v(outn)", 0.7 - swing),
                  ("i(v.xsupply.vpin)", current)])


def test_wakeup_tone_settling_is_known(tmp_path):
    write_wakeup_tone(tmp_path)
    result = post("wakeup_tone", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    known = -60e-9 * math.log(1 - 10 ** (-0.5 / 20))
    assert values["amp_settle_ns"] == pytest.approx(known * 1e9, abs=3.0)
    assert values["amp_final_v"] == pytest.approx(0.09, rel=1e-3)


def test_wakeup_tone_refuses_a_start_out_of_power_down(tmp_path):
    write_wakeup_tone(tmp_path, start=ON)
    assert_fails(post("wakeup_tone", tmp_path),
                 "does not start in power-down")


def test_wakeup_tone_refuses_an_amplitude_that_never_settles(tmp_path):
    write_wakeup_tone(tmp_path, tau=400e-9)
    assert_fails(post("wakeup_tone", tmp_path), "never settles")


# ---- Wake-up record --------------------------------------------------

def write_case(root, bench, corner, state, text):
    folder = (root / f"{bench}+{corner}+{state}" / "spec" / bench
              / f"{corner}_gain_low_{state}.0")
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def write_cases(root, amp=None):
    amp = amp or {}
    for corner in wakeup.CORNERS:
        for state in ("0", "1"):
            settle = amp.get((corner, state), 100.0)
            write_case(root, "wakeup_tone", corner, state,
                       f"amp_settle_ns = {settle}\namp_step_db = 90\n")
            write_case(root, "wakeup", corner, state,
                       "dc_settle_ns = 1150\non_current_ma = 11.4\n")


@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"),
                                   ("ff_cold", "ss_hot")])
def test_record_names_the_slowest_corner_in_both_orders(tmp_path, order):
    write_cases(tmp_path, {(order[0], "0"): 310.0, (order[1], "0"): 290.0,
                           (order[1], "1"): 420.0, (order[0], "1"): 400.0})
    table = {}
    for corner in wakeup.CORNERS:
        for state in ("0", "1"):
            figures_ = {}
            for bench in wakeup.FIGURES:
                figures_.update(wakeup.case_figures(tmp_path, bench, corner,
                                                    state))
            table[(corner, state)] = figures_
    assert wakeup.slowest(table, "0") == order[0]
    assert wakeup.slowest(table, "1") == order[1]
    text = wakeup.document(table, "some revision", "extracted core")
    assert f"at {order[0]} in HG and at {order[1]} in LG" in text


def test_record_fails_on_a_missing_case(tmp_path, capsys):
    write_cases(tmp_path)
    (tmp_path / "wakeup+ss_cold+1" / "spec" / "wakeup" / "ss_cold_gain_low_1.0"
     / "post.log").unlink()
    assert wakeup.main([str(tmp_path), "--run", "x"]) == 1
    assert "missing" in capsys.readouterr().err


def test_record_fails_on_a_garbled_line(tmp_path):
    write_case(tmp_path, "wakeup", "tt", "0", "dc_settle_ns = fast\n")
    with pytest.raises(MeasureError, match="unreadable"):
        wakeup.case_figures(tmp_path, "wakeup", "tt", "0")
