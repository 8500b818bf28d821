# ----------------------------------------------------------------------
# twotone.py  --  IIP3 from a two-tone transient
# ----------------------------------------------------------------------
import math
import re

import numpy as np

from prance import MeasureError, tone

SOURCE_OHM            = 50.0
MAX_ORDER             = 5
PERIOD_SLACK          = 1e-3
MIN_POINTS_PER_PERIOD = 20
MIN_MARGIN_DB         = 20.0

SPICE_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                  "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER   = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
                            r"(meg|[tgkmunpf])?[a-z]*")


def spice_number(text):
    """A number as SPICE writes it, with an optional scale suffix."""
    match = SPICE_NUMBER.fullmatch(text.strip().lower())
    if match is None:
        raise MeasureError(f"'{text}' is not a number")
    return float(match.group(1)) * SPICE_SUFFIXES.get(match.group(2), 1.0)


def available_dbm(emf, source_ohm=SOURCE_OHM):
    """Available power in dBm of a tone of the given peak EMF."""
    if not (math.isfinite(emf) and emf > 0):
        raise MeasureError(f"tone EMF {emf} V")
    return 10.0 * math.log10(emf ** 2 / (8.0 * source_ohm) / 1e-3)


def _db(ratio, what):
    if not (math.isfinite(ratio) and ratio > 0):
        raise MeasureError(f"{what} is {ratio}")
    return 20.0 * math.log10(ratio)


# ---- Window ----------------------------------------------------------

def _cycles(frequency, start, stop):
    return frequency * (stop - start)


def check_window(time, start, stop, tones):
    """The window must lie inside the data and hold whole periods of
    both tones and of both IM3 products."""
    time = tone.checked_window(time, start, stop, "two-tone fit")
    f1, f2 = tones
    for name, frequency in (("f1", f1), ("f2", f2), ("2f1-f2", 2 * f1 - f2),
                            ("2f2-f1", 2 * f2 - f1)):
        cycles = _cycles(frequency, start, stop)
        if abs(cycles - round(cycles)) > PERIOD_SLACK:
            raise MeasureError(
                f"two-tone fit: window holds {cycles:.4f} periods of "
                f"{name} ({frequency:g} Hz), not a whole number")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    per_period = inside / _cycles(f2, start, stop)
    if per_period < MIN_POINTS_PER_PERIOD:
        raise MeasureError(
            f"two-tone fit: {per_period:.3g} points per period, need "
            f"{MIN_POINTS_PER_PERIOD}")


def check_tones(f1, f2):
    if not (math.isfinite(f1) and math.isfinite(f2) and 0 < f1 < f2
            and 2 * f1 - f2 > 0):
        raise MeasureError(f"two-tone fit: tones {f1:g} and {f2:g} Hz must "
                           f"rise and lie within a factor of 2")


# ---- Fit -------------------------------------------------------------

def product_bins(f1, f2, start, stop, order=MAX_ORDER):
    """Whole-period counts k of every product |m f1 + n f2| up to the
    order, the tones' own included, at frequency k / (stop - start)."""
    bins = set()
    for m in range(-order, order + 1):
        for n in range(-(order - abs(m)), order - abs(m) + 1):
            bins.add(abs(round(_cycles(m * f1 + n * f2, start, stop))))
    return sorted(bins)


def fit_amplitudes(time, values, frequencies, start, stop):
    """Amplitudes at the given frequencies, fitted together by weighted
    least squares over the window.

    A zero frequency takes a constant. Each point is weighted by the time
    it stands for, because ngspice steps time unevenly.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], values[inside]
    edges = np.concatenate(([t[0]], (t[1:] + t[:-1]) / 2, [t[-1]]))
    weight = np.sqrt(np.diff(edges))

    # basis from the window start, so that it stays well conditioned
    columns, slots = [], []
    for frequency in frequencies:
        angle = 2 * math.pi * frequency * (t - start)
        if frequency == 0:
            slots.append((len(columns), None))
            columns.append(np.ones_like(t))
        else:
            slots.append((len(columns), len(columns) + 1))
            columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns) * weight[:, None]
    solution, *_ = np.linalg.lstsq(basis, v * weight, rcond=None)
    return [abs(solution[a]) if b is None else math.hypot(solution[a],
                                                          solution[b])
            for a, b in slots]


def intercept(time, vin, outp, outn, emf, f1, f2, start, stop):
    """IIP3 in dBm available per tone, from the differential output.

    The intercept is extrapolated from the worse of the two IM3 products
    against the geometric mean of the two fundamentals. The floor is the
    mean power of the 9th- and 11th-order bins beside the tones, which
    stay empty while the drive is weak, and the worse IM3 product must
    stand clear of it.
    """
    check_tones(f1, f2)
    pin_dbm = available_dbm(emf)
    time = np.asarray(time, dtype=float)
    check_window(time, start, stop, (f1, f2))
    difference = np.asarray(outp, dtype=float) - np.asarray(outn,
                                                            dtype=float)

    # lines and floor probes
    bin_hz = 1.0 / (stop - start)
    lines = [k * bin_hz for k in product_bins(f1, f2, start, stop)]
    spacing = f2 - f1
    probes = [abs(f1 - 5 * spacing), abs(f1 - 4 * spacing),
              f2 + 4 * spacing, f2 + 5 * spacing]
    if any(abs(probe - line) < bin_hz / 2 for probe in probes
           for line in lines):
        raise MeasureError(f"two-tone fit: a floor probe beside {f1:g} and "
                           f"{f2:g} Hz falls on a product")
    named = {"f1": f1, "f2": f2, "low": 2 * f1 - f2, "high": 2 * f2 - f1,
             "difference": f2 - f1, "sum": f1 + f2}
    index = {name: int(np.argmin(np.abs(np.array(lines) - frequency)))
             for name, frequency in named.items()}
    frequencies = lines + probes
    out = fit_amplitudes(time, difference, frequencies, start, stop)
    into = fit_amplitudes(time, vin, frequencies, start, stop)

    # levels
    fundamental = math.sqrt(out[index["f1"]] * out[index["f2"]])
    gain_db = 0.5 * (_db(out[index["f1"]] / into[index["f1"]], "gain at f1")
                     + _db(out[index["f2"]] / into[index["f2"]],
                           "gain at f2"))
    low_dbc = _db(out[index["low"]] / fundamental, "IM3 at 2f1-f2")
    high_dbc = _db(out[index["high"]] / fundamental, "IM3 at 2f2-f1")
    worst_dbc = max(low_dbc, high_dbc)
    floor = math.sqrt(np.mean(np.square(out[len(lines):])))
    floor_dbc = _db(floor / fundamental, "numerical floor")
    if worst_dbc - floor_dbc < MIN_MARGIN_DB:
        raise MeasureError(
            f"two-tone fit: IM3 at {worst_dbc:.1f} dBc is within "
            f"{MIN_MARGIN_DB:g} dB of the floor at {floor_dbc:.1f} dBc")
    # second order, printed beside the intercept
    difference_dbc = _db(out[index["difference"]] / fundamental,
                         "IM2 at f2-f1")
    sum_dbc = _db(out[index["sum"]] / fundamental, "IM2 at f1+f2")
    return {"iip3_dbm": pin_dbm - worst_dbc / 2, "pin_dbm": pin_dbm,
            "gain_db": gain_db, "im3_low_dbc": low_dbc,
            "im3_high_dbc": high_dbc, "floor_dbc": floor_dbc,
            "iip2_diff_dbm": pin_dbm - difference_dbc,
            "iip2_sum_dbm": pin_dbm - sum_dbc}
