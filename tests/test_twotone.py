# ----------------------------------------------------------------------
# test_twotone.py  --  two-tone IIP3 fit and its post entry point
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import figures, run_post, write_wrdata
from prance import MeasureError
from prance import twotone

F1, F2   = 2.400e9, 2.410e9
LOW      = 2 * F1 - F2
HIGH     = 2 * F2 - F1
EMF      = 11.25e-3
START    = 20e-9
STOP     = 120e-9
A1       = 10.0
A_IIP3   = 0.5
ARGS     = ["--emf", "11.25e-3", "--tones", "2.4e9", "2.41e9",
            "--window", "20e-9", "120e-9"]


def uneven_time(seed=7):
    """Uneven grid from 19 to 121 ns, 2 to 4 ps a step."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 4e-12, size=40000)
    time = 19e-9 + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= 121e-9]


def cosine(t, frequency, amplitude, phase=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * t + phase)


def two_tones(t, amplitude=EMF):
    return cosine(t, F1, amplitude, 0.3) + cosine(t, F2, amplitude, 1.1)


def cubic(a3, a1=A1, amplitude=EMF):
    """Memoryless cubic driven by two tones of the given EMF.

    The input node sees half the EMF, as it would when matched.
    """
    t = uneven_time()
    x = two_tones(t, amplitude)
    y = a1 * x + a3 * x ** 3
    return t, x / 2, 0.6 + y / 2, 0.9 - y / 2


def a3_for(a_iip3, a1=A1, sign=-1.0):
    return sign * 4 * a1 / (3 * a_iip3 ** 2)


def dbm(emf):
    return 10 * math.log10(emf ** 2 / 400 / 1e-3)


def measure(t, vin, outp, outn, emf=EMF, tones=(F1, F2), window=(START,
                                                                  STOP)):
    return twotone.intercept(t, vin, outp, outn, emf, *tones, *window)


# ---- Known answers ---------------------------------------------------

@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_cubic_intercept_in_closed_form(sign):
    got = measure(*cubic(a3_for(A_IIP3, sign=sign)))
    # A_IIP3 = sqrt(4/3 |a1/a3|) EMF is -2.04 dBm available
    assert got["iip3_dbm"] == pytest.approx(dbm(A_IIP3), abs=0.1)
    assert got["pin_dbm"] == pytest.approx(-34.9975, abs=1e-4)
    assert got["gain_db"] == pytest.approx(20 * math.log10(2 * A1),
                                           abs=0.05)
    im3_dbc = 20 * math.log10(0.75 * abs(a3_for(A_IIP3)) * EMF ** 2 / A1)
    assert got["im3_low_dbc"] == pytest.approx(im3_dbc, abs=0.1)
    assert got["im3_high_dbc"] == pytest.approx(im3_dbc, abs=0.1)
    assert got["floor_dbc"] < -200


def test_doubling_a3_lowers_the_intercept_by_3_db():
    # IM3 rises 6 dB, and the intercept moves by half of that.
    once = measure(*cubic(a3_for(A_IIP3)))
    twice = measure(*cubic(2 * a3_for(A_IIP3)))
    assert twice["im3_low_dbc"] - once["im3_low_dbc"] == pytest.approx(
        20 * math.log10(2), abs=0.05)
    assert twice["iip3_dbm"] - once["iip3_dbm"] == pytest.approx(
        -10 * math.log10(2), abs=0.05)


def test_available_power():
    assert twotone.available_dbm(20e-3) == pytest.approx(-30.0, abs=1e-9)
    assert twotone.available_dbm(EMF / 2) == pytest.approx(
        -34.9975 - 6.0206, abs=1e-3)
    with pytest.raises(MeasureError, match="tone EMF"):
        twotone.available_dbm(0.0)


def lines(low, high, fundamental=0.1):
    t = uneven_time()
    y = (cosine(t, F1, fundamental, 0.2) + cosine(t, F2, fundamental, 0.9)
         + cosine(t, LOW, low, 2.0) + cosine(t, HIGH, high, -1.0))
    return t, two_tones(t) / 2, 0.6 + y / 2, 0.9 - y / 2


@pytest.mark.parametrize("low, high", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_worse_product_sets_the_intercept(low, high):
    got = measure(*lines(low, high))
    worst_dbc = 20 * math.log10(3e-4 / 0.1)
    assert got["iip3_dbm"] == pytest.approx(dbm(EMF) - worst_dbc / 2,
                                            abs=1e-6)
    assert got["im3_low_dbc"] == pytest.approx(
        20 * math.log10(low / 0.1), abs=1e-6)
    assert got["im3_high_dbc"] == pytest.approx(
        20 * math.log10(high / 0.1), abs=1e-6)


def test_floor_is_the_mean_of_the_empty_bins():
    # one of the four probes at 2.45 GHz, so the mean power is a quarter
    t, vin, outp, outn = lines(3e-4, 3e-4)
    stray = cosine(t, F2 + 4 * (F2 - F1), 2e-6)
    got = measure(t, vin, outp + stray / 2, outn - stray / 2)
    assert got["floor_dbc"] == pytest.approx(-100.0, abs=1e-3)


def test_products_lost_in_the_floor_fail():
    t, vin, outp, outn = lines(3e-5, 3e-5)
    noise = np.random.default_rng(1).normal(0, 5e-3, t.size)
    with pytest.raises(MeasureError, match="within 20 dB of the floor"):
        measure(t, vin, outp + noise, outn)


# ---- Window and tones ------------------------------------------------

@pytest.mark.parametrize("tones, window, message", [
    ((F1, F2), (START, STOP - 0.3e-9), "not a whole number"),
    ((F1, 2.405e9), (START, STOP), "periods of f2"),
    ((F1, F2), (START, 130e-9), "not inside the data"),
    ((F1, F2), (STOP, START), "is empty"),
    ((F2, F1), (START, STOP), "must rise"),
    ((1.0e9, 1.5e9), (START, STOP), "falls on a product"),
])
def test_window_and_tone_checks(tones, window, message):
    with pytest.raises(MeasureError, match=message):
        measure(*lines(3e-4, 3e-4), tones=tones, window=window)


def test_sparse_grid_fails():
    t = np.linspace(19e-9, 121e-9, 3000)
    y = cosine(t, F1, 0.1)
    with pytest.raises(MeasureError, match="points per period, need 20"):
        measure(t, y, y, 0 * y)


@pytest.mark.parametrize("text, value", [
    ("11.25m", 11.25e-3), ("3.5566e-3", 3.5566e-3), ("2meg", 2e6),
    ("5mV", 5e-3), ("1", 1.0),
])
def test_spice_numbers(text, value):
    assert twotone.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "m5"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(MeasureError, match="is not a number"):
        twotone.spice_number(text)


# ---- Post entry point ------------------------------------------------

def write_twotone(folder, a3=a3_for(A_IIP3), names=None):
    t, vin, outp, outn = cubic(a3)
    names = names or ["v(rfin)", "v(outp)", "v(outn)"]
    write_wrdata(folder / "twotone.txt", "time", t,
                 list(zip(names, (vin, outp, outn))))


def post(folder, *extra, env=None):
    return run_post(["twotone", "--dir", str(folder), *ARGS, *extra],
                    env=env)


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("prance.post: ")
    assert message in result.stderr, result.stderr


def test_post_prints_the_intercept(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TONE_EMF", raising=False)
    write_twotone(tmp_path)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert list(got) == ["iip3_dbm", "pin_dbm", "gain_db", "im3_low_dbc",
                         "im3_high_dbc", "floor_dbc", "iip2_diff_dbm",
                         "iip2_sum_dbm"]
    assert got["iip3_dbm"] == pytest.approx(dbm(A_IIP3), abs=0.1)

    # A swept EMF replaces the stated one, so the intercept moves with it.
    swept = figures(post(tmp_path, env={"SIGNOFF_TONE_EMF": "5.625m"})
                    .stdout)
    assert swept["pin_dbm"] - got["pin_dbm"] == pytest.approx(-6.0206,
                                                              abs=1e-3)
    assert swept["iip3_dbm"] - got["iip3_dbm"] == pytest.approx(-6.0206,
                                                                abs=1e-3)


def test_post_fails_on_a_missing_or_garbled_file(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TONE_EMF", raising=False)
    assert_fails(post(tmp_path), "twotone.txt: file not found")

    write_twotone(tmp_path, names=["v(rfin)", "v(outp)", "v(out)"])
    assert_fails(post(tmp_path), "no column 'v(outn)'")

    write_twotone(tmp_path)
    path = tmp_path / "twotone.txt"
    rows = path.read_text().splitlines()
    rows[500] = rows[500].replace("e", "x", 1)
    path.write_text("\n".join(rows) + "\n")
    assert_fails(post(tmp_path), "is not a number")

    path.write_text("\n".join(rows[:1]) + "\n")
    assert_fails(post(tmp_path), "header but no data rows")


def test_post_fails_on_a_garbled_swept_emf(tmp_path):
    write_twotone(tmp_path)
    assert_fails(post(tmp_path, env={"SIGNOFF_TONE_EMF": "lots"}),
                 "'lots' is not a number")


# A square term a2 x^2 puts a2 A^2 at f2 - f1 and at f1 + f2 for tones of
# A each, so the second-order intercept EMF is a1 / a2.
@pytest.mark.parametrize("a2", [4.0, -40.0])
def test_second_order_intercepts_in_closed_form(a2):
    t = uneven_time()
    x = two_tones(t)
    y = A1 * x + a2 * x ** 2 + a3_for(A_IIP3) * x ** 3
    got = measure(t, x / 2, 0.6 + y / 2, 0.9 - y / 2)
    assert got["iip2_diff_dbm"] == pytest.approx(dbm(A1 / abs(a2)), abs=0.1)
    assert got["iip2_sum_dbm"] == pytest.approx(dbm(A1 / abs(a2)), abs=0.1)
    assert got["iip3_dbm"] == pytest.approx(dbm(A_IIP3), abs=0.1)
