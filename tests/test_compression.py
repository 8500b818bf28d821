# ----------------------------------------------------------------------
# test_compression.py  --  1 dB compression point from tone steps
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import figures, run_post, write_wrdata
from prance import MeasureError
from prance import compression

F       = 2.4e9
STEPS   = 12
LEAD    = 24
DWELL   = 8
FIT     = 5
GAIN    = 4.0
ARGS    = ["--steps", "12", "--lead-periods", "24", "--dwell-periods", "8",
           "--fit-periods", "5"]


def emf_peak(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def a3_for(p1db_dbm, a1=GAIN):
    """Cubic coefficient of y = a1 x - a3 x^3 whose fundamental is 1 dB
    under a1 x at the given available power.

    The fundamental of a1 A cos - a3 A^3 cos^3 is a1 A - 3 a3 A^3 / 4.
    """
    amplitude = emf_peak(p1db_dbm)
    return (1 - 10 ** (-1 / 20)) * 4 * a1 / (3 * amplitude ** 2)


def stepped_record(a3, a1=GAIN, seed=5, powers=None):
    """EMF and outputs of the deck's schedule through a cubic, on an
    uneven time grid."""
    rng = np.random.default_rng(seed)
    stop = (LEAD + STEPS * DWELL) / F
    steps = rng.uniform(4e-12, 12e-12, size=int(stop / 4e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop], stop)

    # series sources, each starting at a zero crossing
    powers = powers if powers is not None else -24 + 2 * np.arange(STEPS)
    peaks = [emf_peak(p) for p in powers]
    emf = np.zeros_like(time)
    for index, peak in enumerate(peaks):
        delay = 0.0 if index == 0 else (LEAD + index * DWELL) / F
        increment = peak - (peaks[index - 1] if index else 0.0)
        emf += np.where(time >= delay,
                        increment * np.sin(2 * math.pi * F
                                           * (time - delay)), 0.0)
    out = a1 * emf - a3 * emf ** 3
    return time, emf, 0.55 + out / 2, 0.75 - out / 2


def measure(record, lead=LEAD, dwell=DWELL, fit=FIT):
    time, emf, outp, outn = record
    windows = compression.step_windows(F, STEPS, lead, dwell, fit)
    power, gain, output = compression.step_gains(time, emf, outp, outn, F,
                                                 windows)
    return power, gain, compression.compression_point(power, gain, output)


# ---- Step gains and the 1 dB point -----------------------------------

def expected_p1db(a3, a1=GAIN, reference_dbm=-24.0):
    """Available power at which the cubic's gain is 1 dB under its gain
    at the reference step, in closed form."""
    gain = lambda squared: a1 - 0.75 * a3 * squared
    target = 10 ** (-1 / 20) * gain(emf_peak(reference_dbm) ** 2)
    squared = (a1 - target) / (0.75 * a3)
    return 10 * math.log10(squared / (8 * 50 * 1e-3))


@pytest.mark.parametrize("p1db", [-11.0, -16.3, -5.0])
def test_cubic_compression_point(p1db):
    a3 = a3_for(p1db)
    power, gain, got = measure(stepped_record(a3))
    assert power == pytest.approx(-24 + 2 * np.arange(STEPS), abs=1e-3)

    # Against the closed form, the error is that of interpolating
    # between steps in dB, about 0.13 dB for this curve.
    assert got["p1db_dbm"] == pytest.approx(expected_p1db(a3), abs=0.2)
    small = 20 * math.log10(GAIN - 0.75 * a3 * emf_peak(-24) ** 2)
    assert got["gain_small_db"] == pytest.approx(small, abs=1e-3)
    assert got["out_p1db_v"] == pytest.approx(
        10 ** ((small - 1) / 20) * emf_peak(expected_p1db(a3)), rel=0.03)


def test_gain_is_taken_from_the_emf():
    time, emf, outp, outn = stepped_record(0.0, a1=0.5)
    windows = compression.step_windows(F, STEPS, LEAD, DWELL, FIT)
    power, gain, output = compression.step_gains(time, emf, outp, outn, F,
                                                 windows)
    assert gain == pytest.approx(np.full(STEPS, 20 * math.log10(0.5)),
                                 abs=1e-4)
    assert output == pytest.approx(0.5 * np.array(
        [emf_peak(p) for p in power]), rel=1e-4)


def test_interpolation_between_steps():
    power = np.array([-24.0, -22.0, -20.0, -18.0])
    gain = np.array([10.0, 9.9, 9.5, 8.5])
    output = np.array([1.0, 1.0, 2.0, 4.0])
    got = compression.compression_point(power, gain, output)
    # 0.5 dB down at -20 dBm, 1.5 dB down at -18 dBm
    assert got["p1db_dbm"] == pytest.approx(-19.0, abs=1e-12)
    assert got["out_p1db_v"] == pytest.approx(math.sqrt(8.0), rel=1e-12)
    assert got["compression_last_db"] == pytest.approx(1.5, abs=1e-12)


# ---- Refusals --------------------------------------------------------

def test_a_sweep_that_never_compresses_fails():
    with pytest.raises(MeasureError, match="never falls by 1 dB"):
        measure(stepped_record(a3_for(0.0)))


def test_a_sweep_that_compresses_at_once_fails():
    with pytest.raises(MeasureError, match="already .* down at the second "
                                           "step"):
        measure(stepped_record(a3_for(-26.0)))


def test_a_schedule_unlike_the_deck_fails():
    with pytest.raises(MeasureError, match="not one clean tone"):
        measure(stepped_record(a3_for(-11.0)), dwell=7)


def test_a_falling_power_fails():
    powers = -24 + 2 * np.arange(STEPS)
    powers[5] = powers[4] - 1
    with pytest.raises(MeasureError, match="does not rise at every step"):
        measure(stepped_record(a3_for(-11.0), powers=powers))


def test_window_arguments():
    with pytest.raises(MeasureError, match="need 3"):
        compression.step_windows(F, 2, LEAD, DWELL, FIT)
    with pytest.raises(MeasureError, match="fit of 9 periods"):
        compression.step_windows(F, STEPS, LEAD, DWELL, 9)
    first, second = compression.step_windows(F, STEPS, LEAD, DWELL, FIT)[:2]
    assert first == pytest.approx((27 / F, 32 / F), rel=1e-12)
    assert second == pytest.approx((35 / F, 40 / F), rel=1e-12)


# ---- Post entry point ------------------------------------------------

def write_record(folder, record):
    time, emf, outp, outn = record
    write_wrdata(folder / "compression.txt", "time", time,
                 [("v(emf)", emf), ("v(outp)", outp), ("v(outn)", outn)])


def post(folder):
    return run_post(["compression", "--dir", str(folder), *ARGS])


def test_post_prints_the_figures(tmp_path):
    write_record(tmp_path, stepped_record(a3_for(-11.0)))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["p1db_dbm"] == pytest.approx(expected_p1db(a3_for(-11.0)),
                                            abs=0.2)
    assert got["gain_small_db"] == pytest.approx(20 * math.log10(GAIN),
                                                 abs=0.06)
    assert got["p_last_dbm"] == pytest.approx(-2.0, abs=1e-3)


@pytest.mark.parametrize("p1db, message", [
    (0.0, "never falls by 1 dB"),
    (-26.0, "at the second step"),
])
def test_post_refuses_a_sweep_without_a_point(tmp_path, p1db, message):
    write_record(tmp_path, stepped_record(a3_for(p1db)))
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_post_refuses_a_missing_or_garbled_record(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0
    assert "compression.txt: file not found" in result.stderr

    write_record(tmp_path, stepped_record(a3_for(-11.0)))
    path = tmp_path / "compression.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:40] + [lines[40].replace("e-", "e_", 1)]
                              + lines[41:]) + "\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "line 41:" in result.stderr

    path.write_text("\n".join(lines[:1000]) + "\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert "not inside the data" in result.stderr
