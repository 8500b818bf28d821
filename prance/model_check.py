# ----------------------------------------------------------------------
# model_check.py  --  model against transistors, full band and IIP3
# ----------------------------------------------------------------------
import csv
import math
import os
import re
import sys

import numpy as np

from prance import CommandParser, MeasureError, run_command

PROG    = "prance.model_check"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BANDS   = ((0.1e9, 1.0e9), (1.0e9, 4.0e9), (4.0e9, 10.0e9))
_FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def read_sweep(path):
    """frequency_hz and nf_db columns of a noise-figure sweep."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["frequency_hz", "nf_db"]:
            raise MeasureError(f"{path}: header is {header}, expected "
                               f"frequency_hz, nf_db")
        try:
            rows = [(float(frequency), float(value))
                    for frequency, value in reader]
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: frequencies must increase and every "
                           f"value must be finite")
    return data[:, 0], data[:, 1]


def band_errors(transistor, model):
    """Largest |model - transistors| in dB in each band, on the
    transistors' frequencies, with the model interpolated in log f."""
    freq, nf = transistor
    model_freq, model_nf = model
    inside = (freq >= model_freq[0]) & (freq <= model_freq[-1])
    interpolated = np.interp(np.log(freq[inside]), np.log(model_freq),
                             model_nf)
    errors = np.abs(interpolated - nf[inside])
    result = []
    for low, high in BANDS:
        band = (freq[inside] >= low) & (freq[inside] <= high)
        if not np.any(band):
            raise MeasureError(f"no transistor point from {low:g} to "
                               f"{high:g} Hz")
        result.append(float(np.max(errors[band])))
    return result


def read_figures(path):
    """'name = number' lines of a run folder's log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")
    with open(path) as handle:
        text = handle.read()
    figures = {}
    for name, value in _FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} = {value} is not a "
                               f"number") from None
    return figures


def figure(figures, name, path):
    if name not in figures or not math.isfinite(figures[name]):
        raise MeasureError(f"{path}: no figure {name}")
    return figures[name]


def _parser():
    parser = CommandParser(prog=PROG, description="Compare the model with "
                           "the transistors.")
    parser.add_argument("--run", required=True,
                        help="signoff run folder, such as "
                             "build/signoff/prance")
    parser.add_argument("--twotone", required=True,
                        help="run folder of the two-tone bench at tt")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    spec = os.path.join(args.run, "spec")

    def work():
        lines = ["corner    0.1-1 GHz  1-4 GHz  4-10 GHz  (largest "
                 "|model - transistors|, dB)"]
        for corner in CORNERS:
            errors = band_errors(
                read_sweep(os.path.join(spec, "noise", corner,
                                        "nf_sweep.csv")),
                read_sweep(os.path.join(spec, "model", corner,
                                        "model_sweep.csv")))
            lines.append(f"{corner:<9} " + " ".join(f"{value:9.2f}"
                                                   for value in errors))
        model_log = os.path.join(spec, "model", "tt", "command.log")
        tone_log = os.path.join(args.twotone, "post.log")
        model_iip3 = figure(read_figures(model_log), "iip3_dbm", model_log)
        tone_iip3 = figure(read_figures(tone_log), "iip3_dbm", tone_log)
        lines.append(f"IIP3 at tt: model {model_iip3:.2f} dBm, two-tone "
                     f"transient {tone_iip3:.2f} dBm, difference "
                     f"{model_iip3 - tone_iip3:+.2f} dB")
        return lines

    return run_command(PROG, work)


if __name__ == "__main__":
    sys.exit(main())
