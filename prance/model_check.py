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


STATES  = {"hg": "", "lg": "_gain_low_1"}
IIP3_AGREEMENT_DB = 1.0


def state_folder(state, corner):
    """A row's run folder name for a gain state at a corner."""
    if state not in STATES:
        raise MeasureError(f"gain state {state}, expected hg or lg")
    return corner + STATES[state]


def agreement(model, transistors, limit=IIP3_AGREEMENT_DB):
    """Difference in dB and whether it lies within the limit."""
    difference = model - transistors
    return difference, abs(difference) <= limit


def _parser():
    parser = CommandParser(prog=PROG, description="Compare the model with "
                           "the transistors.")
    parser.add_argument("--run", required=True,
                        help="signoff run folder, such as "
                             "build/signoff/prance")
    parser.add_argument("--twotone", nargs=3, action="append", default=[],
                        metavar=("STATE", "CORNER", "FOLDER"),
                        help="run folder of a two-tone bench, for hg or lg "
                             "at a corner; give each that is run")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    spec = os.path.join(args.run, "spec")

    def log_figures(*parts):
        path = os.path.join(*parts)
        return read_figures(path), path

    def work():
        if not args.twotone:
            raise MeasureError("no two-tone run given")
        lines = ["state corner    0.1-1 GHz  1-4 GHz  4-10 GHz  (largest "
                 "|model - transistors|, dB)"]
        for state in STATES:
            for corner in CORNERS:
                folder = state_folder(state, corner)
                errors = band_errors(
                    read_sweep(os.path.join(spec, "noise", folder,
                                            "nf_sweep.csv")),
                    read_sweep(os.path.join(spec, "model", folder,
                                            "model_sweep.csv")))
                lines.append(f"{state:<5} {corner:<9} "
                             + " ".join(f"{value:9.2f}" for value in errors))

        lines.append("state corner    IIP3 model  transistors  difference"
                     "   IIP2 diff model/tr   IIP2 sum model/tr   "
                     "P1dB model/bench")
        misses = 0
        for state, corner, folder in args.twotone:
            model, model_path = log_figures(
                spec, "model", state_folder(state, corner), "command.log")
            tone, tone_path = log_figures(folder, "post.log")
            bench, bench_path = log_figures(
                spec, "compression",
                f"{corner}_gain_low_{0 if state == 'hg' else 1}",
                "post.log")

            def pair(name):
                return (figure(model, name, model_path),
                        figure(tone, name, tone_path))

            iip3, iip2_diff, iip2_sum = (pair(name) for name in
                                         ("iip3_dbm", "iip2_diff_dbm",
                                          "iip2_sum_dbm"))
            difference, within = agreement(*iip3)
            misses += not within
            p1db = figure(model, "p1db_dbm", model_path) \
                if "p1db_dbm" in model else math.nan
            lines.append(
                f"{state:<5} {corner:<9} {iip3[0]:8.2f} {iip3[1]:12.2f} "
                f"{difference:+10.2f} {'within' if within else 'MISS':>7}"
                f"   {iip2_diff[0]:7.2f} {iip2_diff[1]:7.2f}"
                f"     {iip2_sum[0]:7.2f} {iip2_sum[1]:7.2f}"
                f"     {p1db:7.2f} "
                f"{figure(bench, 'p1db_dbm', bench_path):7.2f}")
        lines.append(f"IIP3 within {IIP3_AGREEMENT_DB:g} dB: "
                     f"{len(args.twotone) - misses} of {len(args.twotone)}")
        return lines

    return run_command(PROG, work)


if __name__ == "__main__":
    sys.exit(main())
