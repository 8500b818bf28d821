# ----------------------------------------------------------------------
# settling.py  --  settling after the gain_low edge
# ----------------------------------------------------------------------
import math

import numpy as np

from prance import MeasureError, tone


def last_exit(time, deviation, tolerance):
    """Last time at which the deviation is outside the tolerance, or
    None when it never is.

    The crossing back into the band is interpolated linearly between
    the last point outside and the next one.
    """
    time = np.asarray(time, dtype=float)
    deviation = np.abs(np.asarray(deviation, dtype=float))
    outside = np.flatnonzero(deviation > tolerance)
    if outside.size == 0:
        return None
    index = int(outside[-1])
    if index == time.size - 1:
        return float(time[-1])
    over = deviation[index] - tolerance
    fraction = over / (deviation[index] - deviation[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def settle_time(time, values, final, edge, tolerance, hold, what):
    """Time from the edge until the values stay within the tolerance of
    the final value, with the deviation of each point from it.

    values, final and tolerance share one unit. The record must cover
    the edge and run on for at least hold, and a record that is still
    outside the band within hold of its end has not settled.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (math.isfinite(tolerance) and tolerance > 0
            and math.isfinite(hold) and hold > 0):
        raise MeasureError(f"{what}: tolerance {tolerance:g} and hold "
                           f"{hold:g} s must be positive")
    if not math.isfinite(final):
        raise MeasureError(f"{what}: final value {final}")
    if time.size < 3 or time[0] > edge or time[-1] < edge + hold:
        span = (f"{time[0]:g} to {time[-1]:g} s" if time.size
                else "no points")
        raise MeasureError(
            f"{what}: the record ({span}) is too short to judge, it must "
            f"run from the edge at {edge:g} s to {hold:g} s after it")
    deviation = values - final
    exit_time = last_exit(time, deviation, tolerance)
    if exit_time is None:
        return 0.0, deviation
    if exit_time > time[-1] - hold:
        raise MeasureError(
            f"{what}: never settles, still {tolerance:g} or more from "
            f"its final value at {exit_time:g} s, within {hold:g} s of "
            f"the end of the record ({time[-1]:g} s)")
    return max(0.0, exit_time - edge), deviation


# ---- Tone amplitude --------------------------------------------------

def sliding_amplitude(time, values, freq, window_periods, hop_periods):
    """Centre times and tone amplitudes of windows that slide along the
    record, window_periods long, hop_periods apart.

    A straight line is fitted with each tone, because the outputs' DC
    level moves at the mode change.
    """
    time = np.asarray(time, dtype=float)
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError(f"amplitude settling: tone frequency {freq}")
    if not (window_periods > 0 and hop_periods > 0):
        raise MeasureError(
            f"amplitude settling: window of {window_periods} and hop of "
            f"{hop_periods} periods")
    if time.size < 2:
        raise MeasureError("amplitude settling: the record is too short "
                           "to judge")
    length = window_periods / freq
    hop = hop_periods / freq
    count = int(math.floor((time[-1] - time[0] - length) / hop
                           * (1 + 1e-12))) + 1
    if count < 2:
        raise MeasureError(
            f"amplitude settling: the record ({time[0]:g} to "
            f"{time[-1]:g} s) is too short to judge, it holds fewer "
            f"than two windows")
    centres, amplitudes = [], []
    for index in range(count):
        start = time[0] + index * hop
        stop = min(start + length, time[-1])
        amplitude, _, _ = tone.fit_sine(time, values, freq, start, stop,
                                        slope=True)
        centres.append((start + stop) / 2)
        amplitudes.append(amplitude)
    return np.array(centres), np.array(amplitudes)


def steady_amplitude(time, outp, outn, freq, start, spread_db,
                     window_periods=4, hop_periods=1):
    """Differential tone amplitude of a record without a change of
    state, from the windows that begin at or after start.

    The record is refused when those windows differ by more than
    spread_db, since its amplitude is then still moving.
    """
    difference = np.asarray(outp, dtype=float) - np.asarray(outn,
                                                             dtype=float)
    centres, amplitudes = sliding_amplitude(time, difference, freq,
                                            window_periods, hop_periods)
    steady = centres - window_periods / freq / 2 >= start * (1 - 1e-12)
    if np.count_nonzero(steady) < 2:
        raise MeasureError(
            f"steady amplitude: the record ({time[0]:g} to {time[-1]:g} "
            f"s) is too short to judge, it holds fewer than two windows "
            f"after {start:g} s")
    amplitudes = amplitudes[steady]
    if np.any(amplitudes <= 0):
        raise MeasureError("steady amplitude: no tone in a window")
    level_db = 20.0 * np.log10(amplitudes)
    spread = float(np.max(level_db) - np.min(level_db))
    if not spread <= spread_db:
        raise MeasureError(
            f"steady amplitude: still moving, its windows after "
            f"{start:g} s span {spread:.3g} dB, more than {spread_db:g} "
            f"dB")
    return float(np.mean(amplitudes))


def amplitude_settling(time, outp, outn, freq, edge, final, band_db, hold,
                       window_periods=4, hop_periods=1, span=0.0):
    """Settling of the differential tone amplitude after the edge to the
    final amplitude, which a steady run of the target state gives.

    The record must run on for at least span after the edge, and for
    hold after the amplitude has settled. Returns the settling time in s
    and the step in dB (final amplitude against the last window before
    the edge).
    """
    if not (math.isfinite(final) and final > 0):
        raise MeasureError(f"amplitude settling: final amplitude {final}")
    time = np.asarray(time, dtype=float)
    if not (math.isfinite(span) and span >= 0):
        raise MeasureError(f"amplitude settling: span {span:g} s")
    if time.size and time[-1] < edge + span:
        raise MeasureError(
            f"amplitude settling: the record ({time[0]:g} to "
            f"{time[-1]:g} s) is too short to judge, it must run to "
            f"{span:g} s after the edge at {edge:g} s")
    difference = np.asarray(outp, dtype=float) - np.asarray(outn,
                                                             dtype=float)
    centres, amplitudes = sliding_amplitude(time, difference, freq,
                                            window_periods, hop_periods)
    if np.any(amplitudes <= 0):
        raise MeasureError("amplitude settling: no tone in a window")
    level_db = 20.0 * np.log10(amplitudes)
    final_db = 20.0 * math.log10(final)
    before = np.flatnonzero(centres + window_periods / freq / 2 <= edge)
    if before.size == 0:
        raise MeasureError(
            f"amplitude settling: the record ({time[0]:g} s on) is too "
            f"short to judge, no window ends before the edge at "
            f"{edge:g} s")
    settle, _ = settle_time(centres, level_db, final_db, edge, band_db,
                            hold, "amplitude settling")
    return settle, float(final_db - level_db[before[-1]])


# ---- DC level --------------------------------------------------------

def dc_settling(time, values, edge, tolerance, hold, rest_spread, what):
    """Settling time of an AC-coupled node back to its rest level after
    the edge, in s, and its largest departure from that level.

    The rest level is the mean before the edge, and it must hold within
    rest_spread there.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    before = time < edge
    if np.count_nonzero(before) < 3:
        raise MeasureError(
            f"{what}: the record is too short to judge, it holds fewer "
            f"than three points before the edge at {edge:g} s")
    rest = float(np.mean(values[before]))
    spread = float(np.max(np.abs(values[before] - rest)))
    if not spread <= rest_spread:
        raise MeasureError(
            f"{what}: no rest level, it moves by {1e3 * spread:.3g} mV "
            f"before the edge, more than {1e3 * rest_spread:.3g} mV")
    settle, deviation = settle_time(time, values, rest, edge, tolerance,
                                    hold, what)
    return settle, float(np.max(np.abs(deviation[time >= edge])))
