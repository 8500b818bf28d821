# ----------------------------------------------------------------------
# noise.py  --  noise figure and device noise shares
# ----------------------------------------------------------------------
import math
import os

import numpy as np

from prance import MeasureError

T_REFERENCE_K     = 290.0
CELSIUS_TO_KELVIN = 273.15


def temperature_kelvin(environ=None, name="SIGNOFF_TEMP"):
    """Simulation temperature in K from a variable given in degrees C."""
    environ = os.environ if environ is None else environ
    text = environ.get(name)
    if text is None or not text.strip():
        raise MeasureError(f"{name} is not set (simulation temperature, C)")
    try:
        celsius = float(text)
    except ValueError:
        raise MeasureError(f"{name}='{text}' is not a number") from None
    kelvin = celsius + CELSIUS_TO_KELVIN
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise MeasureError(f"{name}='{text}' is not a usable temperature")
    return kelvin


def noise_factor(total_density, source_density, temp_k):
    """Noise factor with the source resistor taken at 290 K.

    The densities are in V/sqrt(Hz) from a simulation at temp_k, where
    the source resistor is at temp_k as well. Its noise power is scaled
    by 290 / temp_k before it is compared with the added noise.
    """
    total = np.asarray(total_density, dtype=float) ** 2
    source = np.asarray(source_density, dtype=float) ** 2
    if total.shape != source.shape or total.size == 0:
        raise MeasureError("noise figure: density arrays are empty or "
                           "of different lengths")
    if not (math.isfinite(temp_k) and temp_k > 0):
        raise MeasureError(f"noise figure: temperature {temp_k} K")
    if np.any(source <= 0):
        raise MeasureError("noise figure: the source noise is zero")

    factor = 1.0 + (total - source) / (source * T_REFERENCE_K / temp_k)
    if not np.all(np.isfinite(factor)) or np.any(factor <= 0):
        raise MeasureError("noise figure: the noise factor is not positive")
    return factor


def noise_figure_db(total_density, source_density, temp_k):
    """Noise figure in dB with the source resistor taken at 290 K."""
    return 10.0 * np.log10(noise_factor(total_density, source_density,
                                        temp_k))


def share_pct(total_density, part_densities):
    """Percentage of the total output noise power made by the parts.

    Uncorrelated sources add as squared densities.
    """
    total = np.asarray(total_density, dtype=float) ** 2
    if not part_densities:
        raise MeasureError("noise share: no sources given")
    if np.any(total <= 0):
        raise MeasureError("noise share: the total output noise is zero")
    parts = sum(np.asarray(part, dtype=float) ** 2
                for part in part_densities)
    return 100.0 * parts / total


def mosfet_noise_column(path, model):
    """Noise column holding the total of a kit MOSFET instance.

    The kit subcircuit holds one device named m<model>, so the total of
    the instance at path P is onoise.m.P.m<model>. Columns with a
    further suffix (.id, .rg, .1overf and so on) are parts of it.
    """
    return f"onoise.m.{path.lower()}.m{model.lower()}"
