# ----------------------------------------------------------------------
# test_tone.py  --  sine fit, polarity and supply power
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from prance import MeasureError
from prance import tone

F = 2.4e9
OMEGA = 2 * math.pi * F


def uneven_time(stop=10e-9, seed=3):
    """Uneven time grid from 0 to stop, with dense and sparse stretches."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-12, 12e-12, size=4000)
    steps[1000:1500] *= 0.05                     # a dense stretch
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def test_fit_recovers_amplitude_and_phase():
    t = uneven_time()
    # tone, offset and a third harmonic that must not leak in
    v = 0.3 + 1.7 * np.cos(OMEGA * t + 0.6) + 0.2 * np.cos(3 * OMEGA * t)
    amplitude, phase = tone.fit_tone(t, v, F, 2e-9, 7e-9)
    assert amplitude == pytest.approx(1.7, rel=1e-3)
    assert phase == pytest.approx(0.6, abs=1e-3)


def test_fit_residual_is_what_the_tone_leaves():
    t = uneven_time()
    v = 0.3 + 1.7 * np.cos(OMEGA * t + 0.6) + 0.2 * np.cos(3 * OMEGA * t)
    amplitude, phase, residual = tone.fit_sine(t, v, F, 2e-9, 7e-9)
    assert amplitude == pytest.approx(1.7, rel=1e-3)
    # RMS of the third harmonic alone
    assert residual == pytest.approx(0.2 / math.sqrt(2), rel=1e-2)


def test_fit_with_a_slope_ignores_a_drifting_level():
    t = uneven_time()
    v = 0.05 * np.cos(OMEGA * t + 0.6) + 2e6 * t
    plain = tone.fit_sine(t, v, F, 2e-9, 3.7e-9)
    sloped = tone.fit_sine(t, v, F, 2e-9, 3.7e-9, slope=True)
    assert sloped[0] == pytest.approx(0.05, rel=1e-5)
    assert sloped[1] == pytest.approx(0.6, abs=1e-3)
    assert sloped[2] < 1e-6
    # 3.4 mV of ramp over 4.08 periods pulls the plain fit off by 0.2 %
    assert abs(plain[0] / 0.05 - 1) > 1e-3


def test_a_window_of_exactly_four_periods_is_enough():
    t = uneven_time()
    start = 2e-9
    amplitude, _ = tone.fit_tone(t, np.cos(OMEGA * t), F, start,
                                 start + 4 / F)
    assert amplitude == pytest.approx(1.0, rel=1e-4)


def waves(sign=1.0):
    t = uneven_time()
    vin = 0.1 * np.cos(OMEGA * t + 0.2)
    out = 0.5 * np.cos(OMEGA * t + 0.2 + 1.0)
    return t, vin, 0.9 + sign * out, 0.9 - sign * out


def test_tone_gain_and_swapped_outputs():
    t, vin, outp, outn = waves()
    gain_db, polarity, phase = tone.tone_gain(t, vin, outp, outn, F,
                                              2e-9, 7e-9)
    # 2 * 0.5 out against 0.1 in
    assert gain_db == pytest.approx(20.0, abs=1e-3)
    assert polarity == 1
    assert phase == pytest.approx(math.degrees(1.0), abs=0.05)
    swapped = tone.tone_gain(t, vin, outn, outp, F, 2e-9, 7e-9)
    assert swapped[0] == pytest.approx(20.0, abs=1e-3)
    assert swapped[1] == -1
    assert swapped[2] == pytest.approx(math.degrees(1.0) - 180, abs=0.05)


@pytest.mark.parametrize("start, stop, message", [
    (2e-9, 3.5e-9, "periods, need 4"),
    (5e-9, 4e-9, "is empty"),
    (2e-9, 12e-9, "not inside the data"),
])
def test_fit_window_checks(start, stop, message):
    t, vin, _, _ = waves()
    with pytest.raises(MeasureError, match=message):
        tone.fit_tone(t, vin, F, start, stop)


def test_fit_needs_20_points_per_period():
    t = np.linspace(0, 10e-9, int(10e-9 * F * 15))      # 15 per period
    with pytest.raises(MeasureError, match="points per period, need 20"):
        tone.fit_tone(t, np.cos(OMEGA * t), F, 1e-9, 9e-9)


def test_power_is_a_time_weighted_mean():
    # The current ramps from 1 to 2 mA over the quiet start, with dense
    # points early on. A plain mean of the samples comes out near 1 mA,
    # while the time-weighted mean is 1.5 mA.
    quiet = 1e-9
    t = np.concatenate((np.linspace(0, 0.1e-9, 200, endpoint=False),
                        np.linspace(0.1e-9, 3e-9, 40), [quiet]))
    t = np.sort(t)
    # The tone draws far more, which must not count.
    current = np.where(t <= quiet, -(1e-3 + 1e-3 * t / quiet), -50e-3)
    assert tone.supply_power_w(t, current, 1.8, quiet) == pytest.approx(
        1.8 * 1.5e-3, rel=1e-9)
    # either sign of supply current
    assert tone.supply_power_w(t, -current, 1.8, quiet) == pytest.approx(
        1.8 * 1.5e-3, rel=1e-9)


def test_mean_interpolates_the_window_ends():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 1.0, 3.0])
    # mean of v = t from 0.5 to 2.5
    assert tone.mean_over(t, v, 0.5, 2.5) == pytest.approx(1.5)


def test_power_checks():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="not inside the data"):
        tone.supply_power_w(t, np.ones_like(t), 1.8, 2e-9)
    with pytest.raises(MeasureError, match="supply voltage"):
        tone.supply_power_w(t, np.ones_like(t), 0.0, 0.5e-9)
