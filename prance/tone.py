# ----------------------------------------------------------------------
# tone.py  --  sine fit at the test tone and supply power
# ----------------------------------------------------------------------
import math

import numpy as np

from prance import MeasureError

MIN_PERIODS           = 4
MIN_POINTS_PER_PERIOD = 20


def checked_window(time, start, stop, what):
    """The times, once the window is known to lie inside them."""
    time = np.asarray(time, dtype=float)
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise MeasureError(f"{what}: window {start:g} to {stop:g} s is "
                           f"empty")
    if time.size < 2 or start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"{what}: window {start:g} to {stop:g} s is not inside the "
            f"data ({time[0]:g} to {time[-1]:g} s)")
    return time


def mean_over(time, values, start, stop, what="mean"):
    """Time-weighted mean from start to stop.

    The trapezoidal rule is used because ngspice steps time unevenly.
    The values at the window ends are interpolated.
    """
    time = checked_window(time, start, stop, what)
    values = np.asarray(values, dtype=float)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return float(np.trapezoid(v, t) / (stop - start))


def supply_power_w(time, current, vdd, quiet_end):
    """Mean supply power in W from t = 0 to quiet_end.

    ngspice counts the current into a source's + terminal as positive,
    so a supply that delivers power shows a negative current. The
    magnitude of the mean current is taken.
    """
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"power: supply voltage {vdd} V")
    return vdd * abs(mean_over(time, current, 0.0, quiet_end, "power"))


def fit_tone(time, values, freq, start, stop):
    """Amplitude and phase (rad) of the tone from start to stop.

    a cos(wt) + b sin(wt) + c is fitted by least squares, and the
    result is given as amplitude * cos(wt + phase). Each point is
    weighted by the time it stands for, so that dense stretches of an
    uneven time grid do not dominate the fit.
    """
    amplitude, phase, _ = fit_sine(time, values, freq, start, stop)
    return amplitude, phase


def fit_sine(time, values, freq, start, stop, slope=False):
    """Amplitude, phase (rad) and RMS residual of the tone fit from
    start to stop, as fit_tone gives them.

    With slope set, a straight line takes the place of the constant,
    so that a drifting DC level does not leak into the tone.
    """
    time = checked_window(time, start, stop, "tone fit")
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError(f"tone fit: tone frequency {freq}")
    values = np.asarray(values, dtype=float)
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], values[inside]

    # window checks
    periods = (stop - start) * freq
    # Rounding must not turn a window of exactly MIN_PERIODS into too few.
    if periods < MIN_PERIODS * (1 - 1e-9):
        raise MeasureError(f"tone fit: window holds {periods:.3g} periods, "
                           f"need {MIN_PERIODS}")
    if t.size < MIN_POINTS_PER_PERIOD * periods:
        raise MeasureError(
            f"tone fit: {t.size / periods:.3g} points per period, need "
            f"{MIN_POINTS_PER_PERIOD}")

    # weighted least squares
    edges = np.concatenate(([t[0]], (t[1:] + t[:-1]) / 2, [t[-1]]))
    span = np.diff(edges)
    weight = np.sqrt(span)
    omega = 2 * math.pi * freq
    # The basis runs from the window start to stay well conditioned.
    angle = omega * (t - start)
    columns = [np.cos(angle), np.sin(angle), np.ones_like(t)]
    if slope:
        columns.append((t - start) / (stop - start))
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis * weight[:, None], v * weight,
                                   rcond=None)
    a, b = solution[:2]
    residual = v - basis @ solution
    rms = math.sqrt(float(np.sum(span * residual ** 2) / np.sum(span)))

    # amplitude and phase at t = 0
    phase = math.atan2(-b, a) - omega * start
    return float(math.hypot(a, b)), _wrap(phase), rms


def _wrap(radians):
    wrapped = math.remainder(radians, 2 * math.pi)
    return math.pi if wrapped == -math.pi else wrapped


def tone_gain(time, vin, outp, outn, freq, start, stop):
    """Gain in dB, polarity and phase in degrees of v(outp) - v(outn)
    against the input at the tone.

    The polarity is +1 when the cosine of the phase difference is
    positive, else -1.
    """
    amplitude_in, phase_in = fit_tone(time, vin, freq, start, stop)
    difference = np.asarray(outp, dtype=float) - np.asarray(outn,
                                                             dtype=float)
    amplitude_out, phase_out = fit_tone(time, difference, freq, start,
                                        stop)
    if amplitude_in == 0 or amplitude_out == 0:
        raise MeasureError("tone fit: zero amplitude at the tone")
    shift = _wrap(phase_out - phase_in)
    return (20.0 * math.log10(amplitude_out / amplitude_in),
            1 if math.cos(shift) > 0 else -1,
            math.degrees(shift))
