# ----------------------------------------------------------------------
# datasheet.py  --  datasheet plots from a sign-off run
# ----------------------------------------------------------------------
import contextlib
import csv
import functools
import io
import math
import os
import shlex
import sys
import tempfile
import tomllib
from collections import namedtuple

import matplotlib

matplotlib.use("Agg")

import numpy as np
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.ticker import FuncFormatter
from PIL import Image

from prance import (CommandParser, MeasureError, compression, post, rf,
                    run_command, settling)
from prance.touchstone import STATES, file_mode, read_z, run_folder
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
STATE_LINES = {"hg": "-", "lg": (0, (4, 2))}
MODEL_LINE  = (0, (1, 1.5))

# ---- Limits ----------------------------------------------------------
REPO        = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS_FILE = os.path.join(REPO, "signoff", "prance.limits.toml")
CONFIG_FILE = os.path.join(REPO, "signoff", "prance.toml")


@functools.lru_cache(maxsize=None)
def _load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None


def row_limit(row, bound, path=LIMITS_FILE):
    """A row's bound as a sign-off file gives it."""
    for spec in _load_toml(path).get("spec", []):
        if spec.get("name") == row and bound in spec:
            return float(spec[bound])
    raise MeasureError(f"{path}: no {bound} for row {row}")


S11_MAX_DB    = {"hg": row_limit("s11", "max"),
                 "lg": row_limit("lg_s11", "max", CONFIG_FILE)}
GAIN_MIN_DB   = {"hg": row_limit("gain", "min")}
NF_MAX_DB     = {"hg": row_limit("nf", "max"),
                 "lg": row_limit("lg_nf", "max", CONFIG_FILE)}
SUPPLY_MAX_DB = {"hg": row_limit("supply_gain", "max"),
                 "lg": row_limit("lg_supply_gain", "max", CONFIG_FILE)}
STABILITY_MIN = {"hg": row_limit("stability", "min"),
                 "lg": row_limit("lg_stability", "min", CONFIG_FILE)}
P1DB_MIN_DBM  = {"hg": row_limit("hg_compression", "min", CONFIG_FILE),
                 "lg": row_limit("lg_compression", "min", CONFIG_FILE)}
AMPLITUDE_MAX_NS = row_limit("mode_amplitude", "max", CONFIG_FILE)
GATE_DC_MAX_NS   = row_limit("mode_dc", "max", CONFIG_FILE)
BAND_HZ          = (2.0e9, 2.8e9)

# The 1 dB point drawn from the curve must be the run's own figure.
P1DB_AGREEMENT_DB = 0.01

# A fit to a record without a tone returns rounding noise, not zero.
MIN_TONE_V = 1e-6

# ---- Figure style ----------------------------------------------------
FIGURE_INCHES    = (6.4, 4.0)
FIGURE_DPI       = 100
LIMIT_STYLE      = {"color": "black", "linestyle": "--", "linewidth": 1.2}
STRETCH_STYLE    = {"color": "black", "linestyle": ":", "linewidth": 1.2}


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


def read_figures(folder, name="post.log"):
    """Figures that a bench's post command printed, by name."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")
    figures = {}
    with open(path, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            key, separator, text = line.partition(" = ")
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not (separator and key.strip() and math.isfinite(value)):
                raise MeasureError(f"{path}: line {number} is not "
                                   f"'name = number'")
            figures[key.strip()] = value
    if not figures:
        raise MeasureError(f"{path}: no figures")
    return figures


def post_options(bench, path=CONFIG_FILE):
    """Options of a bench's post command in the sign-off configuration,
    with prance.post's defaults for the rest."""
    commands = [entry.get("post") for entry in _load_toml(path).get(
        "bench", []) if entry.get("name") == bench]
    if len(commands) != 1 or not isinstance(commands[0], str):
        raise MeasureError(f"{path}: no single post command for bench "
                           f"{bench}")
    words = shlex.split(commands[0])
    if words[:4] != ["python3", "-m", "prance.post", bench]:
        raise MeasureError(f"{path}: the post command of bench {bench} "
                           f"is not prance.post {bench}")

    # prance.post reports a bad option on stderr and exits.
    errors = io.StringIO()
    try:
        with contextlib.redirect_stderr(errors):
            return post._parser().parse_args(words[3:])
    except SystemExit:
        raise MeasureError(f"{path}: the post command of bench {bench} "
                           f"does not parse ({errors.getvalue().strip()})"
                           ) from None


Compression = namedtuple("Compression", "power_dbm gain_db p1db_dbm "
                         "gain_small_db outp_dc_v outn_dc_v")


def read_compression(folder, options):
    """Step gains, 1 dB point and output DC levels of one compression
    run.

    The DC levels are the record's first point, the operating point
    before the tone starts.
    """
    data = read_wrdata(os.path.join(folder, "compression.txt"),
                       scale="time")
    emf = data.real("v(emf)")
    outp, outn = data.real("v(outp)"), data.real("v(outn)")
    if data.scale[0] != 0 or emf[0] != 0:
        raise MeasureError(f"{data.path}: the record does not start at "
                           f"the operating point (t = 0, no tone)")

    windows = compression.step_windows(
        options.tone, options.steps, options.lead_periods,
        options.dwell_periods, options.fit_periods)
    power, gain, output = compression.step_gains(
        data.scale, emf, outp, outn, options.tone, windows)
    point = compression.compression_point(power, gain, output)

    # A schedule other than the one that ran moves the point.
    logged = read_figures(folder).get("p1db_dbm")
    if logged is None:
        raise MeasureError(f"{folder}: post.log has no p1db_dbm")
    if abs(point["p1db_dbm"] - logged) > P1DB_AGREEMENT_DB:
        raise MeasureError(
            f"{folder}: the steps give a 1 dB point of "
            f"{point['p1db_dbm']:.3f} dBm against the run's "
            f"{logged:.3f} dBm, so the schedule is not the one that ran")
    return Compression(power, gain, point["p1db_dbm"],
                       point["gain_small_db"], float(outp[0]),
                       float(outn[0]))


def _from_edge(time, edge, path):
    time = np.asarray(time, dtype=float)
    if not time[0] <= edge < time[-1]:
        raise MeasureError(f"{path}: the record ({time[0]:g} to "
                           f"{time[-1]:g} s) does not cover the edge at "
                           f"{edge:g} s")
    return time - edge


def read_mode_change(folder, options):
    """Curves of one mode-change run against the time from the gain_low
    edge.

    Returns the tone amplitude's departure from its final value (times,
    dB) and each mixer gate's departure from its final DC (times, V for
    xmixp and xmixn). The final values are the bench's own: the steady
    run's amplitude, and each AC-coupled gate's rest level before the
    edge.
    """
    data = read_wrdata(os.path.join(folder, "modechange_tone.txt"),
                       scale="time")
    time = _from_edge(data.scale, options.edge, data.path)
    centres, amplitudes = settling.sliding_amplitude(
        time, data.real("v(outp)") - data.real("v(outn)"), options.tone,
        options.window_periods, options.hop_periods)
    if np.any(amplitudes < MIN_TONE_V):
        raise MeasureError(f"{data.path}: no tone in a window (least "
                           f"{np.min(amplitudes):.3g} V)")
    level_db = 20.0 * np.log10(amplitudes)

    data = read_wrdata(os.path.join(folder, "modechange_steady.txt"),
                       scale="time")
    final = settling.steady_amplitude(
        data.scale, data.real("v(outp)"), data.real("v(outn)"),
        options.tone, options.steady_from, options.steady_spread_db,
        options.window_periods, options.hop_periods)

    data = read_wrdata(os.path.join(folder, "modechange_dc.txt"),
                       scale="time")
    gates = np.array([data.real(f"v(xmix{side}.gate)") for side in "pn"])
    gate_time = _from_edge(data.scale, options.edge, data.path)
    before = gate_time < 0
    if not np.any(before):
        raise MeasureError(f"{data.path}: no point before the edge")
    rest = gates[:, before][:, -1:]
    return {"amplitude": (centres, level_db - 20.0 * np.log10(final)),
            "gates": (gate_time, gates - rest)}


def load_run(run):
    """Every input of the plots, by state and corner."""
    if not os.path.isdir(run):
        raise MeasureError(f"{run}: signoff run folder not found")
    steps = post_options("compression")
    change = post_options("modechange")
    data = {name: {state: {} for state in STATES} for name in
            ("sparams", "supply", "noise", "compression", "modechange")}
    for state in STATES:
        for corner in CORNERS:
            folders = {bench: run_folder(run, bench, corner, state)
                       for bench in ("sparams", "psrr", "noise",
                                     "compression", "modechange")}
            data["sparams"][state][corner] = read_z(folders["sparams"])
            data["supply"][state][corner] = read_supply(folders["psrr"])
            data["noise"][state][corner] = read_sweep_csv(
                os.path.join(folders["noise"], "nf_sweep.csv"))
            data["compression"][state][corner] = read_compression(
                folders["compression"], steps)
            data["modechange"][state][corner] = read_mode_change(
                folders["modechange"], change)

    # The model file is looked up directly, so that a run without the
    # model bench is reported with this hint and not as a lost folder.
    suffixes = {"hg": "", "lg": "_gain_low_1"}
    data["model"] = {state: {corner: read_sweep_csv(
        os.path.join(run, "spec", "model", corner + suffixes[state],
                     "model_sweep.csv"),
        "it is written by the model bench, which must run first")
        for corner in CORNERS} for state in STATES}
    return data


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


def gate_departure(departures):
    """Larger departure of the two mixer gates from their final DC, at
    each time point."""
    departures = np.abs(np.asarray(departures, dtype=float))
    if departures.ndim != 2 or departures.shape[0] != 2:
        raise MeasureError(f"mixer gates: {departures.shape[0]} curves, "
                           f"need 2")
    return np.max(departures, axis=0)


# ---- Figures ---------------------------------------------------------

def _figure(rows=1, sharex=True):
    figure = Figure(figsize=FIGURE_INCHES, dpi=FIGURE_DPI,
                    layout="constrained")
    axes = figure.subplots(rows, 1, sharex=sharex, squeeze=False)[:, 0]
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


def _curves(data, what):
    """(state, corner, input) of every curve, HG first. Both states
    must be there."""
    unknown = set(data) - set(STATES)
    if unknown:
        raise MeasureError(f"{what}: unknown state(s) "
                           f"{', '.join(sorted(unknown))}")
    missing = [state.upper() for state in STATES if state not in data]
    if missing:
        raise MeasureError(f"{what}: no {' or '.join(missing)} curves")
    return [(state, corner, data[state][corner]) for state in STATES
            for corner in _check_corners(data[state],
                                         f"{what}, {state.upper()}")]


def _style(state, corner):
    return {"color": COLORS[corner], "linestyle": STATE_LINES[state],
            "label": f"{corner}, {state.upper()}"}


def _key(corners, states=STATES, extra=()):
    """Legend handles by color for the corners and by line style for
    the states, then the extra handles."""
    handles = [Line2D([], [], color=COLORS[corner], label=corner)
               for corner in corners]
    handles += [Line2D([], [], color="gray", linestyle=STATE_LINES[state],
                       label=state.upper()) for state in states]
    return handles + list(extra)


def _limits(ax, limits, where, draw):
    """Limit lines, one per value. A line that holds for only some of
    the states names them."""
    lines = []
    for value in sorted(set(limits.values())):
        states = [state for state in STATES if limits.get(state) == value]
        prefix = ("" if states == list(STATES)
                  else " and ".join(state.upper() for state in states) + " ")
        lines.append(draw(ax, value, f"{prefix}limit, {where}"))
    return lines


def _band_line(ax, value, label):
    (line,) = ax.plot(np.array(BAND_HZ) / 1e9, [value, value], label=label,
                      **LIMIT_STYLE)
    return line


def _span_line(low, high):
    def draw(ax, value, label):
        (line,) = ax.plot([low, high], [value, value], label=label,
                          **LIMIT_STYLE)
        return line
    return draw


def s11_gain_figure(sparams):
    """S11 and differential gain against frequency, by state and
    corner."""
    figure, (top, bottom) = _figure(2)
    corners = set()
    for state, corner, (freq, z) in _curves(sparams, "S11 and gain"):
        ghz = np.asarray(freq) / 1e9
        top.plot(ghz, s11_db(z), **_style(state, corner))
        bottom.plot(ghz, differential_gain_db(z), **_style(state, corner))
        corners.add(corner)
    s11_limits = _limits(top, S11_MAX_DB, "2.0 to 2.8 GHz", _band_line)
    gain_limits = _limits(bottom, GAIN_MIN_DB, "at 2.4 GHz", _band_line)
    top.set_ylabel("S11 (dB)")
    bottom.set_ylabel("Gain, ant to\noutp - outn (dB)")
    top.legend(handles=_key(_check_corners(corners, "S11"),
                            extra=s11_limits),
               fontsize="x-small", ncol=4, loc="lower left")
    bottom.legend(handles=gain_limits, fontsize="x-small", loc="lower left")
    _log_frequency(bottom)
    return figure


def noise_figure(noise, model):
    """Noise figure of HG and of LG, one panel each, transistors solid
    and model dashed."""
    curves = _curves(noise, "noise figure")
    missing = [f"{corner} ({state.upper()})" for state, corner, _ in curves
               if corner not in model.get(state, {})]
    if missing:
        raise MeasureError(f"noise figure: no model curve at "
                           f"{', '.join(missing)}")
    figure, axes = _figure(len(STATES))
    panels = dict(zip(STATES, axes))
    for state, corner, (freq, nf) in curves:
        panels[state].plot(np.asarray(freq) / 1e9, nf, color=COLORS[corner],
                           label=f"{corner}, {state.upper()}, transistors")
    for state in STATES:
        for corner in sorted(model.get(state, {}), key=CORNERS.index):
            freq, nf = model[state][corner]
            panels[state].plot(np.asarray(freq) / 1e9, nf,
                               color=COLORS[corner], linestyle=MODEL_LINE,
                               linewidth=1.0,
                               label=f"{corner}, {state.upper()}, model")

    # one panel and one limit per state
    corners = sorted({corner for _, corner, _ in curves}, key=CORNERS.index)
    for state, ax in panels.items():
        limit = _band_line(ax, NF_MAX_DB[state], "limit, at 2.4 GHz")
        ax.set_ylabel(f"Noise figure,\n{state.upper()} (dB)")
        extra = [Line2D([], [], color="gray", label="transistors"),
                 Line2D([], [], color="gray", linestyle=MODEL_LINE,
                        linewidth=1.0, label="model"), limit]
        if state == "hg":
            ax.legend(handles=_key(corners, (), extra), fontsize="x-small",
                      ncol=4, loc="upper center")
        else:
            ax.legend(handles=extra, fontsize="x-small", loc="upper center")
    _log_frequency(axes[-1])
    return figure


def stability_figure(sparams):
    """Rollett K and mu of the input and differential output, by state
    and corner."""
    figure, (top, bottom) = _figure(2)
    low, high = np.inf, -np.inf
    corners = set()
    for state, corner, (freq, z) in _curves(sparams, "stability"):
        ghz = np.asarray(freq) / 1e9
        k, mu = stability_curves(z)
        top.plot(ghz, k, **_style(state, corner))
        bottom.plot(ghz, mu, **_style(state, corner))
        low, high = min(low, ghz[0]), max(high, ghz[-1])
        corners.add(corner)
    k_limits = _limits(top, STABILITY_MIN, "K = 1", _span_line(low, high))
    bottom.plot([low, high], [1.0, 1.0], label="mu = 1", **LIMIT_STYLE)
    for ax, name in ((top, "Rollett K"), (bottom, "mu")):
        ax.set_yscale("log")
        ax.set_ylabel(name)
    top.legend(handles=_key(_check_corners(corners, "stability"),
                            extra=k_limits),
               fontsize="x-small", ncol=4, loc="lower left",
               bbox_to_anchor=(0.0, 0.05))
    _log_frequency(bottom)
    return figure


def supply_gain_figure(supply):
    """Supply to differential output gain, by state and corner."""
    figure, (ax,) = _figure()
    low, high = np.inf, -np.inf
    corners = set()
    for state, corner, (freq, difference) in _curves(supply, "supply gain"):
        mhz = np.asarray(freq) / 1e6
        ax.plot(mhz, supply_gain_db(difference), **_style(state, corner))
        low, high = min(low, mhz[0]), max(high, mhz[-1])
        corners.add(corner)
    limits = _limits(ax, SUPPLY_MAX_DB, "1 MHz to 1 GHz",
                     _span_line(low, high))
    ax.set_ylabel("Supply to outp - outn (dB)")
    ax.set_ylim(top=max(SUPPLY_MAX_DB.values()) + 8.0)
    ax.legend(handles=_key(_check_corners(corners, "supply gain"),
                           extra=limits),
              fontsize="x-small", ncol=4, loc="upper left")
    _log_frequency(ax, "MHz")
    return figure


def compression_figure(runs):
    """Gain from the source EMF against available power, with the 1 dB
    point of each curve marked."""
    figure, (ax,) = _figure()
    corners = set()
    for state, corner, run in _curves(runs, "compression"):
        ax.plot(run.power_dbm, run.gain_db, marker=".", markersize=4,
                **_style(state, corner))
        ax.plot([run.p1db_dbm],
                [run.gain_small_db - compression.COMPRESSION_DB],
                marker="o", markersize=7, markerfacecolor="none",
                linestyle="none", color=COLORS[corner],
                label=f"{corner}, {state.upper()}, 1 dB point")
        corners.add(corner)

    # limits on the input power
    lines = []
    for state, style, name in (("lg", LIMIT_STYLE, "limit"),
                               ("hg", STRETCH_STYLE, "stretch")):
        value = P1DB_MIN_DBM[state]
        lines.append(ax.axvline(value, label=f"{state.upper()} {name}, "
                                f"{value:g} dBm", **style))
    point = Line2D([], [], color="gray", marker="o", markerfacecolor="none",
                   linestyle="none", label="1 dB point")
    ax.set_xlabel("Available input power (dBm)")
    ax.set_ylabel("Gain, EMF to\noutp - outn (dB)")
    ax.legend(handles=_key(_check_corners(corners, "compression"),
                           extra=[point] + lines),
              fontsize="x-small", ncol=3, loc="center left")
    return figure


def mode_change_figure(changes):
    """Departure of the tone amplitude and of the mixer gates' DC from
    their final values after the gain_low edge, by the state entered."""
    figure, (top, bottom) = _figure(2, sharex=False)
    corners = set()
    for state, corner, change in _curves(changes, "mode change"):
        time, departure = change["amplitude"]
        top.plot(np.asarray(time) * 1e9, np.abs(departure),
                 **_style(state, corner))
        time, gates = change["gates"]
        bottom.plot(np.asarray(time) * 1e9, 1e3 * gate_departure(gates),
                    **_style(state, corner))
        corners.add(corner)

    # settling bands and limits
    options = post_options("modechange")
    for ax, band, limit, floor in (
            (top, options.band_db, AMPLITUDE_MAX_NS, 0.05),
            (bottom, 1e3 * options.dc_band, GATE_DC_MAX_NS, 1.0)):
        ax.axhline(band, label=f"band, {band:g}", **STRETCH_STYLE)
        ax.axvline(limit, label=f"limit, {limit:g} ns", **LIMIT_STYLE)
        ax.set_yscale("log")
        ax.set_ylim(bottom=floor)
        ax.set_xlabel("Time from the gain_low edge (ns)")
    top.set_ylabel("Tone amplitude,\nfrom final (dB)")
    bottom.set_ylabel("Mixer gate DC,\nfrom final (mV)")
    top.legend(handles=_key(_check_corners(corners, "mode change"),
                            extra=[Line2D([], [], label="band",
                                          **STRETCH_STYLE),
                                   Line2D([], [], label="limit",
                                          **LIMIT_STYLE)]),
               fontsize="x-small", ncol=3, loc="upper right")
    return figure


# ---- Output ----------------------------------------------------------

def png_bytes(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=FIGURE_DPI)

    # A palette of 256 colours keeps a committed image near a third of
    # its RGBA size, with no visible loss on these line plots.
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    output = io.BytesIO()
    image.save(output, format="png", optimize=True)
    return output.getvalue()


def render(data):
    """PNG bytes of every datasheet figure, by file name."""
    figures = {
        "s11_gain.png":     s11_gain_figure(data["sparams"]),
        "noise_figure.png": noise_figure(data["noise"], data["model"]),
        "stability.png":    stability_figure(data["sparams"]),
        "supply_gain.png":  supply_gain_figure(data["supply"]),
        "compression.png":  compression_figure(data["compression"]),
        "mode_change.png":  mode_change_figure(data["modechange"]),
    }
    return {name: png_bytes(figure) for name, figure in figures.items()}


def summary(runs):
    """Lines of the 1 dB points and output DC levels of the compression
    runs."""
    lines = ["state  corner    P1dB (dBm)  outp DC (V)  outn DC (V)"]
    for state, corner, run in _curves(runs, "summary"):
        lines.append(f"{state.upper():<6} {corner:<9} {run.p1db_dbm:10.2f} "
                     f"{run.outp_dc_v:12.3f} {run.outn_dc_v:12.3f}")
    return lines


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

    def work():
        data = load_run(args.run)
        images = render(data)
        return write_set(args.out, images) + summary(data["compression"])

    return run_command(PROG, work)


if __name__ == "__main__":
    sys.exit(main())
