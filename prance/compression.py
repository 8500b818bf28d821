# ----------------------------------------------------------------------
# compression.py  --  input 1 dB compression point from tone steps
# ----------------------------------------------------------------------
import math

import numpy as np

from prance import MeasureError, tone, twotone

COMPRESSION_DB    = 1.0
MAX_EMF_RESIDUAL  = 1e-3


def step_windows(freq, steps, lead_periods, dwell_periods, fit_periods):
    """Fit window (start, stop) in s at the end of each step.

    Step k ends (lead + (k + 1) * dwell) periods after t = 0, and the
    fit covers its last fit_periods.
    """
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError(f"compression: tone frequency {freq}")
    if steps < 3:
        raise MeasureError(f"compression: {steps} steps, need 3")
    if not 0 < fit_periods <= dwell_periods or lead_periods < 0:
        raise MeasureError(
            f"compression: fit of {fit_periods} periods in steps of "
            f"{dwell_periods} after a lead of {lead_periods}")
    windows = []
    for index in range(steps):
        stop = (lead_periods + (index + 1) * dwell_periods) / freq
        windows.append((stop - fit_periods / freq, stop))
    return windows


def step_gains(time, emf, outp, outn, freq, windows):
    """Available power (dBm), gain from the EMF (dB) and differential
    output amplitude (V peak) at each step.

    The EMF must be a clean tone in every window, which catches a
    schedule that does not match the deck's, and its power must rise
    from step to step.
    """
    difference = np.asarray(outp, dtype=float) - np.asarray(outn,
                                                             dtype=float)
    power, gain, output = [], [], []
    for number, (start, stop) in enumerate(windows, start=1):
        source, _, residual = tone.fit_sine(time, emf, freq, start, stop)
        if not source > 0 or residual > MAX_EMF_RESIDUAL * source:
            raise MeasureError(
                f"compression: the EMF in step {number} ({start:g} to "
                f"{stop:g} s) is not one clean tone (residual "
                f"{residual:.3g} V against {source:.3g} V), so the "
                f"schedule does not match the deck")
        amplitude, _ = tone.fit_tone(time, difference, freq, start, stop)
        if not amplitude > 0:
            raise MeasureError(f"compression: no output tone in step "
                               f"{number}")
        power.append(twotone.available_dbm(source))
        gain.append(20.0 * math.log10(amplitude / source))
        output.append(amplitude)
    power = np.array(power)
    if np.any(np.diff(power) <= 0):
        raise MeasureError(
            f"compression: the available power does not rise at every "
            f"step ({', '.join(f'{p:.2f}' for p in power)} dBm)")
    return power, np.array(gain), np.array(output)


def compression_point(power_dbm, gain_db, output_v):
    """Figures of the 1 dB compression point from the step gains.

    The first step's gain is the small-signal reference, and the point
    is interpolated linearly in dB between the two steps around it.
    """
    power_dbm = np.asarray(power_dbm, dtype=float)
    drop = gain_db[0] - np.asarray(gain_db, dtype=float)
    beyond = np.flatnonzero(drop >= COMPRESSION_DB)
    if beyond.size == 0:
        raise MeasureError(
            f"compression: the gain never falls by {COMPRESSION_DB:g} dB "
            f"({drop[-1]:.3f} dB down at {power_dbm[-1]:.2f} dBm)")
    index = int(beyond[0])
    if index == 1:
        raise MeasureError(
            f"compression: the gain is already {drop[1]:.3f} dB down at "
            f"the second step ({power_dbm[1]:.2f} dBm), so the sweep "
            f"must start lower")

    # interpolation between the steps around the point
    fraction = ((COMPRESSION_DB - drop[index - 1])
                / (drop[index] - drop[index - 1]))
    p1db = power_dbm[index - 1] + fraction * (power_dbm[index]
                                              - power_dbm[index - 1])
    output_db = 20.0 * np.log10(np.asarray(output_v, dtype=float))
    output_p1db = output_db[index - 1] + fraction * (output_db[index]
                                                     - output_db[index - 1])
    return {"p1db_dbm": float(p1db),
            "gain_small_db": float(gain_db[0]),
            "out_p1db_v": float(10.0 ** (output_p1db / 20.0)),
            "compression_last_db": float(drop[-1]),
            "p_last_dbm": float(power_dbm[-1])}
