# ----------------------------------------------------------------------
# rf.py  --  S11, stability, mixed-mode reduction, ac figures
# ----------------------------------------------------------------------
import numpy as np
import skrf

from prance import MeasureError
from prance.wrdata import band_mask, index_at

# The differential output is referred to twice the single-ended 50 ohm.
Z0_INPUT        = 50.0
Z0_DIFFERENTIAL = 100.0


def _finite(name, values):
    values = np.asarray(values)
    if values.size == 0:
        raise MeasureError(f"{name}: no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: not a finite number at some point")
    return values


# ---- Input match -----------------------------------------------------

def s11_from_z11(z11, z0=Z0_INPUT):
    """Reflection coefficient of an input impedance."""
    z11 = np.asarray(z11, dtype=complex)
    if np.any(z11 + z0 == 0):
        raise MeasureError("S11: input impedance equals -z0")
    return (z11 - z0) / (z11 + z0)


def s11_max_db(freq, z11, low=2.0e9, high=2.8e9, min_points=3):
    """Largest |S11| in dB from low to high inclusive, and the
    frequency where it occurs."""
    freq = np.asarray(freq, dtype=float)
    mask = band_mask(freq, low, high)
    count = int(np.count_nonzero(mask))
    if count < min_points:
        raise MeasureError(
            f"S11: {count} point(s) from {low:g} to {high:g} Hz, "
            f"need at least {min_points}")

    magnitude = np.abs(s11_from_z11(np.asarray(z11)[mask]))
    if np.any(magnitude == 0):
        raise MeasureError("S11: exactly zero, no finite dB value")
    decibels = _finite("S11", 20.0 * np.log10(magnitude))
    worst = int(np.argmax(decibels))
    return float(decibels[worst]), float(freq[mask][worst])


# ---- Stability -------------------------------------------------------

def mixed_mode_reduce(z):
    """Two-port Z of the input (port 1) and the differential output.

    Z has shape (points, 3, 3) with ports 2 and 3 as the outputs. The
    differential port has v_d = v2 - v3, i2 = i_d and i3 = -i_d, and the
    common mode is left open.
    """
    z = np.asarray(z, dtype=complex)
    if z.ndim != 3 or z.shape[1:] != (3, 3):
        raise MeasureError(f"mixed-mode: need (points, 3, 3), got {z.shape}")
    reduced = np.empty((z.shape[0], 2, 2), dtype=complex)
    reduced[:, 0, 0] = z[:, 0, 0]
    reduced[:, 0, 1] = z[:, 0, 1] - z[:, 0, 2]
    reduced[:, 1, 0] = z[:, 1, 0] - z[:, 2, 0]
    reduced[:, 1, 1] = z[:, 1, 1] - z[:, 1, 2] - z[:, 2, 1] + z[:, 2, 2]
    return reduced


def z_to_s(z, z0=(Z0_INPUT, Z0_DIFFERENTIAL)):
    """Power-wave S parameters of Z matrices, with one real reference
    impedance per port."""
    z = _finite("Z", np.asarray(z, dtype=complex))
    try:
        s = skrf.network.z2s(z, np.asarray(z0, dtype=float))
    except np.linalg.LinAlgError as error:
        raise MeasureError(f"Z to S: {error}") from None
    return _finite("S", s)


def rollett_k(s):
    """Rollett stability factor K of two-port S matrices."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("K: S12*S21 is zero, K is not finite")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) \
        / (2 * loop)
    return _finite("K", k)


def edwards_sinsky_mu(s):
    """Edwards-Sinsky mu of two-port S matrices, seen from port 1."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise MeasureError("mu: denominator is zero")
    return _finite("mu", (1 - np.abs(s11) ** 2) / denominator)


def stability_min(freq, z):
    """Least K and least mu over a sweep of the 3-port Z, taken on its
    input and differential output.

    Returns k_min, its frequency, mu_min and its frequency. K does not
    depend on the reference impedances, but mu does, so mu is referred
    to 50 ohm at the input and 100 ohm at the output.
    """
    freq = np.asarray(freq, dtype=float)
    s = z_to_s(mixed_mode_reduce(z))
    k = rollett_k(s)
    mu = edwards_sinsky_mu(s)
    k_index, mu_index = int(np.argmin(k)), int(np.argmin(mu))
    return (float(k[k_index]), float(freq[k_index]),
            float(mu[mu_index]), float(freq[mu_index]))


# ---- Gain and balance ------------------------------------------------

def differential_response(rfin, outp, outn):
    """Complex gain (v(outp) - v(outn)) / v(rfin)."""
    return (np.asarray(outp) - np.asarray(outn)) / np.asarray(rfin)


def ac_figures(freq, rfin, aux, outp, outn, f0=2.4e9, tolerance=1e6):
    """Gain, output balance and aux step-up at f0 from ac voltages.

    Returns a dict with gain_db, imbalance_db, phase_error_deg and
    aux_gain. The imbalance and the phase error are magnitudes.
    """
    index = index_at(freq, f0, tolerance)
    at_f0 = [complex(np.asarray(vector)[index])
             for vector in (rfin, aux, outp, outn)]
    v_rfin, v_aux, v_outp, v_outn = at_f0
    for name, value in (("v(rfin)", v_rfin), ("v(outp)", v_outp),
                        ("v(outn)", v_outn)):
        if value == 0:
            raise MeasureError(f"ac: {name} is zero at {freq[index]:g} Hz")
    gain = abs(differential_response(v_rfin, v_outp, v_outn))
    if gain == 0:
        raise MeasureError(
            f"ac: v(outp) - v(outn) is zero at {freq[index]:g} Hz")

    # np.angle lies in (-180, 180] degrees, which keeps this wrap-safe.
    angle = np.degrees(np.angle(v_outp / v_outn))
    return {
        "gain_db":         20.0 * np.log10(gain),
        "imbalance_db":    abs(20.0 * np.log10(abs(v_outp) / abs(v_outn))),
        "phase_error_deg": abs(180.0 - abs(angle)),
        "aux_gain":        abs(v_aux / v_rfin),
    }


def worst_db(freq, values):
    """Largest 20 log10|values| and the frequency where it occurs."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(values))
    if magnitude.size == 0:
        raise MeasureError("no points")
    if np.all(magnitude == 0):
        raise MeasureError("response is exactly zero, no finite dB value")
    worst = int(np.argmax(magnitude))
    return float(20.0 * np.log10(magnitude[worst])), float(freq[worst])
