# ----------------------------------------------------------------------
# datasheet.py  --  datasheet plots from a sign-off run
# ----------------------------------------------------------------------
import csv
import io
import os
import sys
import tempfile
import tomllib

import matplotlib

matplotlib.use("Agg")

import numpy as np
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.ticker import FuncFormatter

from prance import CommandParser, MeasureError, rf, run_command
from prance.touchstone import file_mode, read_z
from prance.wrdata import read_wrdata

PROG    = "prance.datasheet"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLORS  = {
    "tt":      "tab:green",
    "ss_cold": "tab:blue",
    "ss_hot":  "tab:purple",
    "ff_cold": "tab:cyan",
    "ff_hot":  "tab:red",
}

# ---- Limits ----------------------------------------------------------
LIMITS_FILE = os.path.join(os.path.dirname(os.path.dirname(
    os.path.abspath(__file__))), "signoff", "prance.limits.toml")


def locked_limit(row, bound, path=LIMITS_FILE):
    """A row's bound as the locked limits file gives it."""
    try:
        with open(path, "rb") as handle:
            specs = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None
    for spec in specs:
        if spec.get("name") == row and bound in spec:
            return float(spec[bound])
    raise MeasureError(f"{path}: no {bound} for row {row}")


S11_MAX_DB    = locked_limit("s11", "max")
GAIN_MIN_DB   = locked_limit("gain", "min")
NF_MAX_DB     = locked_limit("nf", "max")
SUPPLY_MAX_DB = locked_limit("supply_gain", "max")
STABILITY_MIN = locked_limit("stability", "min")
BAND_HZ       = (2.0e9, 2.8e9)

# ---- Figure style ----------------------------------------------------
FIGURE_INCHES    = (6.4, 4.0)
FIGURE_DPI       = 100
LIMIT_STYLE      = {"color": "black", "linestyle": "--", "linewidth": 1.2}


# ---- Inputs ----------------------------------------------------------

def read_sweep_csv(path, what=None):
    """Frequencies and noise figures of a CSV with the columns
    frequency_hz and nf_db."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        hint = f" ({what})" if what else ""
        raise MeasureError(f"{path}: file not found{hint}")
    with open(path, newline="", encoding="ascii", errors="replace") as handle:
        rows = [row for row in csv.reader(handle) if row]
    if not rows:
        raise MeasureError(f"{path}: file is empty")

    header = [name.strip().lower() for name in rows[0]]
    columns = []
    for name in ("frequency_hz", "nf_db"):
        if name not in header:
            raise MeasureError(f"{path}: no column '{name}'")
        columns.append(header.index(name))
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows) - 1} data row(s), need "
                           f"at least 2")

    table = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(row)} "
                               f"cells, the header has {len(header)}")
        try:
            table.append([float(row[index]) for index in columns])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") \
                from None
    table = np.array(table)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(table[:, 0] <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: the frequency is not positive and "
                           f"increasing")
    return table[:, 0], table[:, 1]


def read_supply(folder):
    """Frequencies and differential output of the psrr run folder."""
    data = read_wrdata(os.path.join(folder, "psrr.txt"), scale="frequency")
    return data.scale, rf.differential_response(
        1.0, data.complex("v(outp)"), data.complex("v(outn)"))


def _folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: run folder not found")
    return folder


def load_run(run):
    """Every input of the plots at every corner, as dicts by corner."""
    if not os.path.isdir(run):
        raise MeasureError(f"{run}: signoff run folder not found")
    sparams, supply, noise, model = {}, {}, {}, {}
    for corner in CORNERS:
        sparams[corner] = read_z(_folder(run, "sparams", corner))
        supply[corner] = read_supply(_folder(run, "psrr", corner))
        noise[corner] = read_sweep_csv(
            os.path.join(_folder(run, "noise", corner), "nf_sweep.csv"))

        # The model file is looked up directly, so that a run without the
        # model bench is reported with this hint and not as a lost folder.
        model[corner] = read_sweep_csv(
            os.path.join(run, "spec", "model", corner, "model_sweep.csv"),
            "it is written by the model bench, which must run first")
    return {"sparams": sparams, "supply": supply, "noise": noise,
            "model": model}


# ---- Curves ----------------------------------------------------------

def _decibels(values):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(values))


def s11_db(z):
    """|S11| in dB at 50 ohm, -inf where the input is matched."""
    return _decibels(rf.s11_from_z11(np.asarray(z)[:, 0, 0]))


def differential_gain_db(z):
    """Gain from ant to outp - outn in dB, with the outputs loaded by the
    bench alone.

    The gain is taken from Z (the voltages of port 1's drive) and not
    from S21, because S would terminate outp and outn in 50 ohm, which
    the followers never drive. The mixer's input is already in the bench,
    so Z gives the gain into the mixer as the gain row specifies it.
    Port 1 is ant, ahead of the 100 pF coupling. At 2.4 GHz this reads
    0.01 dB below the gain from rfin, but out of band the capacitor
    resonates with LP and the two differ by several dB.
    """
    z = np.asarray(z)
    if np.any(z[:, 0, 0] == 0):
        raise MeasureError("gain: Z11 is zero at some frequency")
    return _decibels(rf.differential_response(z[:, 0, 0], z[:, 1, 0],
                                              z[:, 2, 0]))


def stability_curves(z):
    """Rollett K and Edwards-Sinsky mu of the input and differential
    output, at 50 ohm and 100 ohm."""
    s = rf.z_to_s(rf.mixed_mode_reduce(z))
    return rf.rollett_k(s), rf.edwards_sinsky_mu(s)


def supply_gain_db(difference):
    """Differential output for 1 V at the supply, in dB."""
    difference = np.asarray(difference)
    if difference.size == 0 or np.any(difference == 0):
        raise MeasureError("supply gain: the output is zero at some "
                           "frequency")
    return _decibels(difference)


# ---- Figures ---------------------------------------------------------

def _figure(rows=1):
    figure = Figure(figsize=FIGURE_INCHES, dpi=FIGURE_DPI,
                    layout="constrained")
    axes = figure.subplots(rows, 1, sharex=True, squeeze=False)[:, 0]
    for ax in axes:
        ax.grid(True, which="major", alpha=0.4)
        ax.grid(True, which="minor", alpha=0.15)
    return figure, axes


def _log_frequency(ax, unit="GHz"):
    ax.set_xscale("log")
    ax.xaxis.set_major_formatter(FuncFormatter(lambda x, _: f"{x:g}"))
    ax.set_xlabel(f"Frequency ({unit})")


def _check_corners(data, what):
    if not data:
        raise MeasureError(f"{what}: no corners to plot")
    unknown = set(data) - set(CORNERS)
    if unknown:
        raise MeasureError(f"{what}: unknown corner(s) "
                           f"{', '.join(sorted(unknown))}")
    return [corner for corner in CORNERS if corner in data]


def _band_limit(ax, value, label):
    (line,) = ax.plot(np.array(BAND_HZ) / 1e9, [value, value], label=label,
                      **LIMIT_STYLE)
    return line


def s11_gain_figure(sparams):
    """S11 and differential gain against frequency, by corner."""
    figure, (top, bottom) = _figure(2)
    for corner in _check_corners(sparams, "S11 and gain"):
        freq, z = sparams[corner]
        ghz = np.asarray(freq) / 1e9
        top.plot(ghz, s11_db(z), color=COLORS[corner], label=corner)
        bottom.plot(ghz, differential_gain_db(z), color=COLORS[corner],
                    label=corner)
    _band_limit(top, S11_MAX_DB, "limit, 2.0 to 2.8 GHz")
    gain_limit = _band_limit(bottom, GAIN_MIN_DB, "limit, at 2.4 GHz")
    top.set_ylabel("S11 (dB)")
    bottom.set_ylabel("Gain, ant to\noutp - outn (dB)")
    top.legend(fontsize="x-small", ncol=3, loc="lower left")
    bottom.legend(handles=[gain_limit], fontsize="x-small",
                  loc="lower left")
    _log_frequency(bottom)
    return figure


def noise_figure(noise, model):
    """Noise figure of the transistors (solid) and the model (dashed)."""
    corners = _check_corners(noise, "noise figure")
    missing = [corner for corner in corners if corner not in model]
    if missing:
        raise MeasureError(f"noise figure: no model curve at "
                           f"{', '.join(missing)}")
    figure, (ax,) = _figure()
    for corner in corners:
        freq, nf = noise[corner]
        ax.plot(np.asarray(freq) / 1e9, nf, color=COLORS[corner],
                label=f"{corner}, transistors")
    for corner in corners:
        freq, nf = model[corner]
        ax.plot(np.asarray(freq) / 1e9, nf, color=COLORS[corner],
                linestyle=(0, (4, 2)), linewidth=1.0,
                label=f"{corner}, model")
    limit = _band_limit(ax, NF_MAX_DB, "limit, at 2.4 GHz")
    ax.set_ylabel("Noise figure (dB)")

    # legend by color and by line style
    handles = [Line2D([], [], color=COLORS[corner], label=corner)
               for corner in corners]
    handles += [Line2D([], [], color="gray", label="transistors"),
                Line2D([], [], color="gray", linestyle=(0, (4, 2)),
                       linewidth=1.0, label="model"), limit]
    ax.legend(handles=handles, fontsize="x-small", ncol=4,
              loc="upper center")
    _log_frequency(ax)
    return figure


def stability_figure(sparams):
    """Rollett K and mu of the input and differential output."""
    figure, (top, bottom) = _figure(2)
    low, high = np.inf, -np.inf
    for corner in _check_corners(sparams, "stability"):
        freq, z = sparams[corner]
        ghz = np.asarray(freq) / 1e9
        k, mu = stability_curves(z)
        top.plot(ghz, k, color=COLORS[corner], label=corner)
        bottom.plot(ghz, mu, color=COLORS[corner], label=corner)
        low, high = min(low, ghz[0]), max(high, ghz[-1])
    top.plot([low, high], [STABILITY_MIN] * 2, label="limit, K = 1",
             **LIMIT_STYLE)
    bottom.plot([low, high], [1.0, 1.0], label="mu = 1", **LIMIT_STYLE)
    for ax, name in ((top, "Rollett K"), (bottom, "mu")):
        ax.set_yscale("log")
        ax.set_ylabel(name)
    top.legend(fontsize="x-small", ncol=3, loc="lower left",
               bbox_to_anchor=(0.0, 0.12))
    _log_frequency(bottom)
    return figure


def supply_gain_figure(supply):
    """Supply to differential output gain, by corner."""
    figure, (ax,) = _figure()
    low, high = np.inf, -np.inf
    for corner in _check_corners(supply, "supply gain"):
        freq, difference = supply[corner]
        mhz = np.asarray(freq) / 1e6
        ax.plot(mhz, supply_gain_db(difference), color=COLORS[corner],
                label=corner)
        low, high = min(low, mhz[0]), max(high, mhz[-1])
    ax.plot([low, high], [SUPPLY_MAX_DB] * 2, label="limit", **LIMIT_STYLE)
    ax.set_ylabel("Supply to outp - outn (dB)")
    ax.set_ylim(top=SUPPLY_MAX_DB + 8.0)
    ax.legend(fontsize="x-small", ncol=6, loc="upper left")
    _log_frequency(ax, "MHz")
    return figure


# ---- Output ----------------------------------------------------------

def png_bytes(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=FIGURE_DPI)
    return buffer.getvalue()


def render(data):
    """PNG bytes of every datasheet figure, by file name."""
    figures = {
        "s11_gain.png":     s11_gain_figure(data["sparams"]),
        "noise_figure.png": noise_figure(data["noise"], data["model"]),
        "stability.png":    stability_figure(data["sparams"]),
        "supply_gain.png":  supply_gain_figure(data["supply"]),
    }
    return {name: png_bytes(figure) for name, figure in figures.items()}


def write_set(out, images):
    """Write every image, each first under a temporary name, so that a
    failure leaves the earlier set in place."""
    os.makedirs(out, exist_ok=True)
    staged = []
    try:
        for name, content in images.items():
            handle, temporary = tempfile.mkstemp(dir=out, suffix=".part")
            staged.append((temporary, os.path.join(out, name)))
            with os.fdopen(handle, "wb") as output:
                output.write(content)
            os.chmod(temporary, file_mode())
        for temporary, path in staged:
            os.replace(temporary, path)
    finally:
        for temporary, _ in staged:
            if os.path.exists(temporary):
                os.unlink(temporary)
    return [path for _, path in staged]


# ---- Command line ----------------------------------------------------

def _parser():
    parser = CommandParser(prog=PROG, description="Plot the datasheet "
                           "figures of a sign-off run.")
    parser.add_argument("--run", required=True,
                        help="signoff run folder, such as "
                             "build/signoff/prance")
    parser.add_argument("--out", required=True, help="folder for the PNGs")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    return run_command(
        PROG, lambda: write_set(args.out, render(load_run(args.run))))


if __name__ == "__main__":
    sys.exit(main())
