# ----------------------------------------------------------------------
# power.py  --  power-down current, turn-off and wake-up start
# ----------------------------------------------------------------------
import math

import numpy as np

from prance import MeasureError
from prance.settling import settle_time


def _record(time, values, what):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 3 or time.size != values.size:
        raise MeasureError(f"{what}: the record holds {time.size} times "
                           f"and {values.size} values, too few to judge")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: the record holds a value that is not "
                           f"a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{what}: the record's time does not rise")
    return time, values


def end_mean(time, values, span, what):
    """Mean of the values over the last span seconds of the record."""
    time, values = _record(time, values, what)
    if not (math.isfinite(span) and span > 0):
        raise MeasureError(f"{what}: span {span:g} s must be positive")
    if time[-1] - time[0] < span:
        raise MeasureError(f"{what}: the record ({time[0]:g} to "
                           f"{time[-1]:g} s) is shorter than its {span:g} s "
                           f"end")
    window = time >= time[-1] - span
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"{what}: fewer than two points in the last "
                           f"{span:g} s")
    return float(np.mean(values[window]))


# ---- Turn-off --------------------------------------------------------

def turn_off_time(time, current, edge, threshold, hold):
    """Time from the enable edge until the vdd-pin current stays below
    the threshold, in s.

    The record must start in the on state, above the threshold at every
    point before the edge, and stay below it for at least hold before
    its end.
    """
    time, current = _record(time, current, "turn-off")
    before = time < edge
    if np.count_nonzero(before) < 2:
        raise MeasureError(f"turn-off: the record holds fewer than two "
                           f"points before the edge at {edge:g} s")
    if not np.min(current[before]) > threshold:
        raise MeasureError(
            f"turn-off: the record does not start on, its current falls "
            f"to {1e6 * np.min(current[before]):.4g} uA before the edge, "
            f"not above {1e6 * threshold:.4g} uA")
    settle, _ = settle_time(time, current, 0.0, edge, threshold, hold,
                            "turn-off")
    return settle


# ---- Power-down state ------------------------------------------------

def worst_line(levels):
    """Name and level of the bias line farthest from vss, from a
    mapping of line names to levels in V."""
    if not levels:
        raise MeasureError("bias lines: none given")
    for name, level in levels.items():
        if not math.isfinite(level):
            raise MeasureError(f"bias lines: {name} is {level}")
    name = max(levels, key=lambda line: abs(levels[line]))
    return name, abs(levels[name])


def start_in_power_down(time, current, edge, limit, what):
    """Largest vdd-pin current before the enable edge, in A. A record
    whose current before the edge reaches the limit did not start in
    power-down and is refused."""
    time, current = _record(time, current, what)
    before = time < edge
    if np.count_nonzero(before) < 2:
        raise MeasureError(f"{what}: the record holds fewer than two "
                           f"points before the edge at {edge:g} s")
    largest = float(np.max(np.abs(current[before])))
    if not largest < limit:
        raise MeasureError(
            f"{what}: the record does not start in power-down, the vdd "
            f"pin draws {1e6 * largest:.4g} uA before the edge, not below "
            f"{1e6 * limit:.4g} uA")
    return largest
