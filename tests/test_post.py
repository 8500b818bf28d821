# ----------------------------------------------------------------------
# test_post.py  --  the post entry point, bench by bench
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest
import skrf

from conftest import (ACTIVE_K, ACTIVE_MU, ACTIVE_S, embed, figures,
                      pad_s, run_post, write_wrdata)

PORTS = ("v(ant)", "v(outp)", "v(outn)")


def post(bench, folder, *extra, env=None):
    return run_post([bench, "--dir", str(folder), *extra], env=env)


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("prance.post: ")
    assert result.stderr.count("\n") == 1
    assert message in result.stderr, result.stderr


# ---- S-parameter bench -----------------------------------------------

def write_zports(folder, freq, z):
    for k in range(3):
        write_wrdata(folder / f"zport{k + 1}.txt", "frequency", freq,
                     [(PORTS[j], z[:, j, k]) for j in range(3)])


def sparams_case():
    freq = np.array([1e8, 2.0e9, 2.4e9, 2.8e9, 1e10])
    s = np.concatenate([pad_s(0.7), pad_s(0.5), ACTIVE_S, pad_s(0.5),
                        pad_s(0.7)])
    z = embed(skrf.network.s2z(s, np.array([50.0, 100.0])))
    return freq, z


def test_sparams_bench(tmp_path):
    freq, z = sparams_case()
    write_zports(tmp_path, freq, z)
    result = post("sparams", tmp_path)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    gamma = np.abs((z[1:4, 0, 0] - 50) / (z[1:4, 0, 0] + 50))
    assert got["s11_max_db"] == pytest.approx(20 * np.log10(gamma.max()),
                                              abs=1e-8)
    assert got["k_min"] == pytest.approx(ACTIVE_K, rel=1e-8)
    assert got["mu_min"] == pytest.approx(ACTIVE_MU, rel=1e-8)


def test_sparams_bench_fails_on_a_missing_or_short_file(tmp_path):
    freq, z = sparams_case()
    write_zports(tmp_path, freq, z)
    (tmp_path / "zport3.txt").unlink()
    assert_fails(post("sparams", tmp_path), "zport3.txt: file not found")
    write_wrdata(tmp_path / "zport3.txt", "frequency", freq[:4],
                 [(PORTS[j], z[:4, j, 2]) for j in range(3)])
    assert_fails(post("sparams", tmp_path), "frequencies differ")


# ---- AC bench --------------------------------------------------------

def write_ac(folder, outp, outn, rfin=0.5, aux=1.5j, names=None):
    freq = np.array([1e9, 2.4e9, 3e9])
    three = lambda v: np.array([0.1, v, 0.1], dtype=complex)
    names = names or ["v(rfin)", "v(aux)", "v(outp)", "v(outn)"]
    write_wrdata(folder / "ac.txt", "frequency", freq,
                 list(zip(names, map(three, (rfin, aux, outp, outn)))))


@pytest.mark.parametrize("outp, outn", [(2.0, -1.0), (-1.0, 2.0)])
def test_ac_bench(tmp_path, outp, outn):
    write_ac(tmp_path, outp, outn)
    result = post("ac", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({
        "gain_db": 20 * math.log10(6), "imbalance_db": 20 * math.log10(2),
        "phase_error_deg": 0.0, "aux_gain": 3.0}, abs=1e-9)


def test_ac_bench_fails_on_a_missing_column(tmp_path):
    write_ac(tmp_path, 2.0, -2.0,
             names=["v(rfin)", "v(aux2)", "v(outp)", "v(outn)"])
    assert_fails(post("ac", tmp_path), "no column 'v(aux)'")


def test_ac_bench_fails_on_a_garbled_cell(tmp_path):
    write_ac(tmp_path, 2.0, -2.0)
    path = tmp_path / "ac.txt"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("e+00", "e+0x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(post("ac", tmp_path), "line 3:")


# ---- PSRR bench ------------------------------------------------------

def test_psrr_bench(tmp_path):
    freq = np.array([1e6, 1e7, 1e8, 1e9])
    outp = np.array([1e-3, 2e-3, 1e-3, 1e-3], dtype=complex)
    outn = np.array([1e-3, -8e-3, 0.9e-3, 1e-3 + 1e-5j])
    write_wrdata(tmp_path / "psrr.txt", "frequency", freq,
                 [("v(outp)", outp), ("v(outn)", outn + 0j)])
    result = post("psrr", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx(
        {"supply_gain_db": -40.0, "supply_gain_freq_hz": 1e7}, abs=1e-9)


def test_psrr_bench_fails_on_an_empty_file(tmp_path):
    (tmp_path / "psrr.txt").write_text("")
    assert_fails(post("psrr", tmp_path), "psrr.txt: file is empty")


# ---- Function bench --------------------------------------------------

F = 2.4e9


def write_tran(folder, sign=1.0):
    rng = np.random.default_rng(11)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5e-12, 6e-12, 3000))))
    t = t[t < 8e-9]
    tone_on = t >= 1e-9
    w = 2 * math.pi * F
    vin = np.where(tone_on, 0.05 * np.sin(w * t), 0.0)
    out = np.where(tone_on, 0.2 * np.sin(w * t + 0.5), 0.0)
    supply_current = np.where(tone_on, -6e-3, -5e-3)
    write_wrdata(folder / "tran.txt", "time", t,
                 [("v(rfin)", vin), ("v(outp)", 0.9 + sign * out),
                  ("v(outn)", 0.9 - sign * out),
                  ("i(vsupply)", supply_current)],
                 repeat_scale=True)


TONE_ARGS = ["--tone", "2.4e9", "--quiet-end", "0.9e-9", "--window",
             "3e-9", "7e-9"]


def test_function_bench(tmp_path):
    write_tran(tmp_path)
    result = post("function", tmp_path, *TONE_ARGS, "--vdd", "1.8")
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["power_mw"] == pytest.approx(9.0, rel=1e-9)
    assert got["gain_db"] == pytest.approx(20 * math.log10(8), abs=1e-3)
    assert got["polarity"] == 1
    assert got["phase_deg"] == pytest.approx(math.degrees(0.5), abs=0.05)


def test_function_bench_swapped_outputs(tmp_path):
    write_tran(tmp_path, sign=-1.0)
    result = post("function", tmp_path, *TONE_ARGS,
                  env={"SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["gain_db"] == pytest.approx(20 * math.log10(8), abs=1e-3)
    assert got["polarity"] == -1
    assert got["phase_deg"] == pytest.approx(math.degrees(0.5) - 180,
                                             abs=0.05)


def test_function_bench_failures(tmp_path):
    write_tran(tmp_path)
    assert_fails(post("function", tmp_path, *TONE_ARGS),
                 "no --vdd and SIGNOFF_VDD is not set")
    assert_fails(post("function", tmp_path, "--quiet-end", "0.9e-9",
                      "--window", "3e-9", "4e-9", "--vdd", "1.8"),
                 "periods, need 4")


# ---- Usage -----------------------------------------------------------

def test_no_run_folder_fails():
    result = run_post(["ac"])
    assert_fails(result, "no --dir and SIGNOFF_DIR is not set")


def test_run_folder_from_the_environment(tmp_path):
    write_ac(tmp_path, 2.0, -2.0)
    result = run_post(["ac"], env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_db"] == pytest.approx(
        20 * math.log10(8), abs=1e-9)


def test_bad_usage_fails_in_one_line(tmp_path):
    assert_fails(run_post(["radar", "--dir", str(tmp_path)]),
                 "invalid choice")
    assert_fails(run_post(["function", "--dir", str(tmp_path)]),
                 "required")


# ---- Pin bench -------------------------------------------------------

def write_pins(folder, drop_v, level_v, time=None, enable_drop_v=0.3e-3,
               enable_level_v=1e-3):
    time = np.linspace(0, 4e-9, 201) if time is None else time
    drive = np.full(time.size, 1.8)
    write_wrdata(folder / "pins_driven.txt", "time", time,
                 [("v(xgain.drive)", drive), ("v(gain_low)", drive - drop_v),
                  ("v(xenable.drive)", drive),
                  ("v(enable)", drive - enable_drop_v)])
    write_wrdata(folder / "pins_undriven.txt", "time", time,
                 [("v(gain_low)", np.full(time.size, level_v)),
                  ("v(enable)", np.full(time.size, enable_level_v))])


def test_pins_current_from_the_driver_drop(tmp_path):
    write_pins(tmp_path, 0.84e-3, 2.2e-3)
    result = post("pins", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_low_ua"] == pytest.approx(0.84, rel=1e-6)
    assert values["gain_low_undriven_v"] == pytest.approx(2.2e-3, rel=1e-6)
    assert values["enable_ua"] == pytest.approx(0.3, rel=1e-6)
    assert values["enable_undriven_v"] == pytest.approx(1e-3, rel=1e-6)


def test_pins_keep_each_pin_apart(tmp_path):
    write_pins(tmp_path, 0.2e-3, 0.0, enable_drop_v=0.7e-3,
               enable_level_v=0.05)
    values = figures(post("pins", tmp_path).stdout)
    assert values["gain_low_ua"] == pytest.approx(0.2, rel=1e-6)
    assert values["enable_ua"] == pytest.approx(0.7, rel=1e-6)
    assert values["gain_low_undriven_v"] == pytest.approx(0.0, abs=1e-12)
    assert values["enable_undriven_v"] == pytest.approx(0.05, rel=1e-6)


def test_pins_current_out_of_the_pin_is_negative(tmp_path):
    write_pins(tmp_path, -0.5e-3, 0.0)
    values = figures(post("pins", tmp_path).stdout)
    assert values["gain_low_ua"] == pytest.approx(-0.5, rel=1e-6)


def test_pins_averages_only_the_end_of_the_record(tmp_path):
    time = np.linspace(0, 4e-9, 401)
    drive = np.full(time.size, 1.8)
    pin = np.where(time < 3e-9, 1.8 - 5e-3, 1.8 - 1e-3)
    write_wrdata(tmp_path / "pins_driven.txt", "time", time,
                 [("v(xgain.drive)", drive), ("v(gain_low)", pin),
                  ("v(xenable.drive)", drive), ("v(enable)", pin)])
    write_wrdata(tmp_path / "pins_undriven.txt", "time", time,
                 [("v(gain_low)", np.zeros(time.size)),
                  ("v(enable)", np.zeros(time.size))])
    values = figures(post("pins", tmp_path).stdout)
    assert values["gain_low_ua"] == pytest.approx(1.0, rel=1e-6)
    values = figures(post("pins", tmp_path, "--driver-ohm", "2000").stdout)
    assert values["gain_low_ua"] == pytest.approx(0.5, rel=1e-6)


def test_pins_missing_undriven_record_fails(tmp_path):
    write_pins(tmp_path, 1e-3, 0.0)
    (tmp_path / "pins_undriven.txt").unlink()
    assert_fails(post("pins", tmp_path), "pins_undriven.txt: file not found")


def test_pins_missing_vector_fails(tmp_path):
    time = np.linspace(0, 4e-9, 201)
    write_wrdata(tmp_path / "pins_driven.txt", "time", time,
                 [("v(gain_low)", np.full(time.size, 1.8))])
    write_wrdata(tmp_path / "pins_undriven.txt", "time", time,
                 [("v(gain_low)", np.zeros(time.size))])
    assert_fails(post("pins", tmp_path), "v(xgain.drive)")


def test_pins_garbled_record_fails(tmp_path):
    write_pins(tmp_path, 1e-3, 0.0)
    (tmp_path / "pins_driven.txt").write_text("time v(xgain.drive)\n0 1.8 x\n")
    result = post("pins", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_pins_record_shorter_than_its_span_fails(tmp_path):
    write_pins(tmp_path, 1e-3, 0.0, time=np.array([0.0, 4e-9]))
    assert_fails(post("pins", tmp_path), "fewer than two points")
