# ----------------------------------------------------------------------
# post.py  --  command line that prints each bench's figures
# ----------------------------------------------------------------------
import argparse
import csv
import math
import os
import sys

import numpy as np

from prance import (CommandParser, MeasureError, compression, netlist,
                    noise, power, rf, run_command, settling, tone,
                    touchstone, twotone)
from prance.wrdata import band_mask, index_at, read_wrdata

PROG              = "prance.post"
TONE_HZ           = 2.4e9
SPOT_TOLERANCE_HZ = 1e6
BAND_HZ           = (2.0e9, 2.8e9)


# ---- Benches ---------------------------------------------------------

def sparams(folder, args):
    """S11 in band and the least K and mu of the input / differential
    output two-port."""
    freq, z = touchstone.read_z(folder)
    s11_db, _ = rf.s11_max_db(freq, z[:, 0, 0], *BAND_HZ)
    k_min, _, mu_min, _ = rf.stability_min(freq, z)
    return [("s11_max_db", s11_db), ("k_min", k_min), ("mu_min", mu_min)]


def ac(folder, args):
    """Gain, output balance and aux step-up at the tone."""
    data = read_wrdata(os.path.join(folder, "ac.txt"), scale="frequency")
    figures = rf.ac_figures(data.scale, data.complex("v(rfin)"),
                            data.complex("v(aux)"), data.complex("v(outp)"),
                            data.complex("v(outn)"), TONE_HZ,
                            SPOT_TOLERANCE_HZ)
    return [(name, figures[name]) for name in
            ("gain_db", "imbalance_db", "phase_error_deg", "aux_gain")]


def _resolve(path):
    """A relative path as given, else beside the repository root."""
    if os.path.isabs(path) or os.path.exists(path):
        return path
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    candidate = os.path.join(root, path)
    if os.path.exists(candidate):
        return candidate
    raise MeasureError(f"{path}: file not found (in {os.getcwd()} or "
                       f"{root})")


def noise_bench(folder, args):
    """Noise figure at the tone and over the band, and the share of the
    output noise that the CG devices make."""
    temp_k = noise.temperature_kelvin()
    spot = read_wrdata(os.path.join(folder, "noise_spot.txt"),
                       scale="frequency")
    sweep = read_wrdata(os.path.join(folder, "noise_sweep.txt"),
                        scale="frequency")
    column = args.source_column.lower()

    # spot noise figure
    index = index_at(spot.scale, TONE_HZ, SPOT_TOLERANCE_HZ)
    total = spot.real("onoise_spectrum")
    nf_db = noise.noise_figure_db(total[index:index + 1],
                                  spot.real(column)[index:index + 1],
                                  temp_k)[0]

    # band noise figure
    sweep_nf = noise.noise_figure_db(sweep.real("onoise_spectrum"),
                                     sweep.real(column), temp_k)
    band = band_mask(sweep.scale, *BAND_HZ)
    if not np.any(band):
        raise MeasureError(f"{sweep.path}: no point from {BAND_HZ[0]:g} to "
                           f"{BAND_HZ[1]:g} Hz")
    nf_max = float(np.max(sweep_nf[band]))

    # CG share
    devices, _, _ = netlist.cg_devices_checked(
        os.path.join(folder, args.deck), args.gate_net,
        args.input_net, _resolve(args.schematic), args.schematic_subckt,
        args.schematic_gate, args.schematic_input)
    parts = [spot.real(noise.mosfet_noise_column(device.path,
                                                 device.cell))[index]
             for device in devices]
    cg_share = float(noise.share_pct(total[index], parts))

    with open(os.path.join(folder, "nf_sweep.csv"), "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["frequency_hz", "nf_db"])
        for frequency, value in zip(sweep.scale, sweep_nf):
            writer.writerow([repr(float(frequency)), repr(float(value))])
    return [("nf_db", nf_db), ("nf_max_band_db", nf_max),
            ("cg_share_pct", cg_share)]


def psrr(folder, args):
    """Worst differential output for 1 V at the supply."""
    data = read_wrdata(os.path.join(folder, "psrr.txt"), scale="frequency")
    difference = rf.differential_response(1.0, data.complex("v(outp)"),
                                          data.complex("v(outn)"))
    gain_db, freq = rf.worst_db(data.scale, difference)
    return [("supply_gain_db", gain_db), ("supply_gain_freq_hz", freq)]


def function(folder, args):
    """Quiet-start supply power and the tone's differential gain."""
    vdd = args.vdd
    if vdd is None:
        text = os.environ.get("SIGNOFF_VDD")
        if text is None:
            raise MeasureError("no --vdd and SIGNOFF_VDD is not set")
        try:
            vdd = float(text)
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD='{text}' is not a number") \
                from None
    data = read_wrdata(os.path.join(folder, "tran.txt"), scale="time")
    time = data.scale
    power = tone.supply_power_w(time, data.real("i(vsupply)"), vdd,
                                args.quiet_end)
    gain_db, polarity, phase_deg = tone.tone_gain(
        time, data.real("v(rfin)"), data.real("v(outp)"),
        data.real("v(outn)"), args.tone, *args.window)
    return [("power_mw", 1e3 * power), ("gain_db", gain_db),
            ("polarity", polarity), ("phase_deg", phase_deg)]


def two_tone(folder, args):
    """IIP3 per tone from the 50 ohm source, with the tones' gain, both
    IM3 levels and the second-order intercepts."""
    # A sweep with --at tone_emf=... reaches the deck as a parameter, so
    # its value stands in for the one on the command line.
    emf = args.emf
    text = os.environ.get("SIGNOFF_TONE_EMF")
    if text is not None:
        emf = twotone.spice_number(text)
    data = read_wrdata(os.path.join(folder, "twotone.txt"), scale="time")
    figures = twotone.intercept(
        data.scale, data.real("v(rfin)"), data.real("v(outp)"),
        data.real("v(outn)"), emf, *args.tones, *args.window)
    return [(name, figures[name]) for name in
            ("iip3_dbm", "pin_dbm", "gain_db", "im3_low_dbc",
             "im3_high_dbc", "floor_dbc", "iip2_diff_dbm", "iip2_sum_dbm")]


def compression_bench(folder, args):
    """Input 1 dB compression point from the stepped tone, and the
    small-signal gain from the EMF."""
    data = read_wrdata(os.path.join(folder, "compression.txt"),
                       scale="time")
    windows = compression.step_windows(args.tone, args.steps,
                                       args.lead_periods,
                                       args.dwell_periods,
                                       args.fit_periods)
    power, gain, output = compression.step_gains(
        data.scale, data.real("v(emf)"), data.real("v(outp)"),
        data.real("v(outn)"), args.tone, windows)
    figures = compression.compression_point(power, gain, output)
    return [(name, figures[name]) for name in
            ("p1db_dbm", "gain_small_db", "out_p1db_v",
             "compression_last_db", "p_last_dbm")]


def _final_mean(data, name, span):
    """Mean of a vector over the last span seconds of its record."""
    time = data.scale
    window = time >= time[-1] - span
    if span <= 0 or np.count_nonzero(window) < 2:
        raise MeasureError(f"{data.path}: fewer than two points in the "
                           f"last {span:g} s")
    return float(np.mean(data.real(name)[window]))


def pins(folder, args):
    """Current into gain_low and enable driven high through the harness
    drivers, and each pin's level with its driver open."""
    driven = read_wrdata(os.path.join(folder, "pins_driven.txt"),
                         scale="time")
    undriven = read_wrdata(os.path.join(folder, "pins_undriven.txt"),
                           scale="time")
    figures = []
    for pin, driver in (("gain_low", "xgain"), ("enable", "xenable")):
        drop = (_final_mean(driven, f"v({driver}.drive)", args.span)
                - _final_mean(driven, f"v({pin})", args.span))
        figures.append((f"{pin}_ua", 1e6 * drop / args.driver_ohm))
    for pin in ("gain_low", "enable"):
        figures.append((f"{pin}_undriven_v",
                        _final_mean(undriven, f"v({pin})", args.span)))
    return figures


def _edge(args):
    # A row's at = {gain_edge = ...} reaches the deck as a parameter, so
    # its value stands in for the one on the command line.
    text = os.environ.get("SIGNOFF_GAIN_EDGE")
    return twotone.spice_number(text) if text is not None else args.edge


def _steady_amplitude(folder, name, args):
    """Differential tone amplitude of a steady run's record."""
    data = read_wrdata(os.path.join(folder, name), scale="time")
    return settling.steady_amplitude(
        data.scale, data.real("v(outp)"), data.real("v(outn)"), args.tone,
        args.steady_from, args.steady_spread_db, args.window_periods,
        args.hop_periods)


def modechange(folder, args):
    """Settling of the differential tone amplitude and of each mixer
    gate's DC level after the gain_low edge."""
    edge = _edge(args)

    # final amplitude from the steady run
    final = _steady_amplitude(folder, "modechange_steady.txt", args)

    # tone amplitude after the edge
    data = read_wrdata(os.path.join(folder, "modechange_tone.txt"),
                       scale="time")
    amp_settle, step_db = settling.amplitude_settling(
        data.scale, data.real("v(outp)"), data.real("v(outn)"),
        args.tone, edge, final, args.band_db, args.amp_hold,
        args.window_periods, args.hop_periods, args.amp_span)

    # mixer gates
    data = read_wrdata(os.path.join(folder, "modechange_dc.txt"),
                       scale="time")
    gates = {}
    for side in ("p", "n"):
        gates[side] = settling.dc_settling(
            data.scale, data.real(f"v(xmix{side}.gate)"), edge,
            args.dc_band, args.dc_hold, args.dc_rest_spread,
            f"mixer gate xmix{side}")
    return [("amp_settle_ns", 1e9 * amp_settle),
            ("amp_step_db", step_db),
            ("amp_final_v", final),
            ("dc_settle_ns", 1e9 * max(gates["p"][0], gates["n"][0])),
            ("dc_settle_p_ns", 1e9 * gates["p"][0]),
            ("dc_settle_n_ns", 1e9 * gates["n"][0]),
            ("dc_step_p_mv", 1e3 * gates["p"][1]),
            ("dc_step_n_mv", 1e3 * gates["n"][1])]


LINES = ("vbcg", "vbcas", "vbsf", "biasa", "biasb", "vbsw", "vbdump")


def powerdown(folder, args):
    """Turn-off time, power-down current into the vdd pin and the bias
    line farthest from vss at the end of power-down."""
    data = read_wrdata(os.path.join(folder, "powerdown.txt"),
                       scale="time")
    current = data.real("i(v.xsupply.vpin)")
    turn_off = power.turn_off_time(data.scale, current, args.edge,
                                   args.turn_off_amps, args.hold)
    level = power.end_mean(data.scale, current, args.span,
                           "power-down current")
    levels = {line: power.end_mean(data.scale,
                                   data.real(f"v(xdut.{line})"),
                                   args.span, line)
              for line in LINES}
    worst, worst_v = power.worst_line(levels)
    sys.stderr.write(f"{PROG}: farthest line from vss {worst}\n")
    return [("turnoff_ns", 1e9 * turn_off),
            ("pd_current_ua", 1e6 * level),
            ("line_max_mv", 1e3 * worst_v)]


def wakeup(folder, args):
    """Settling of each mixer gate's DC level after enable rises, from
    a start in power-down."""
    data = read_wrdata(os.path.join(folder, "wakeup_dc.txt"),
                       scale="time")
    start = power.start_in_power_down(
        data.scale, data.real("i(v.xsupply.vpin)"), args.edge,
        args.start_amps, "wake-up")
    gates = {}
    for side in ("p", "n"):
        gates[side] = settling.dc_settling(
            data.scale, data.real(f"v(xmix{side}.gate)"), args.edge,
            args.dc_band, args.dc_hold, args.dc_rest_spread,
            f"mixer gate xmix{side}")
    on = power.end_mean(data.scale, data.real("i(v.xsupply.vpin)"),
                        args.span, "wake-up supply current")
    return [("dc_settle_ns", 1e9 * max(gates["p"][0], gates["n"][0])),
            ("dc_settle_p_ns", 1e9 * gates["p"][0]),
            ("dc_settle_n_ns", 1e9 * gates["n"][0]),
            ("dc_step_p_mv", 1e3 * gates["p"][1]),
            ("dc_step_n_mv", 1e3 * gates["n"][1]),
            ("start_current_ua", 1e6 * start),
            ("on_current_ma", 1e3 * on)]


def wakeup_tone(folder, args):
    """Settling of the differential tone amplitude after enable rises,
    from a start in power-down, to the amplitude of a steady run."""
    final = _steady_amplitude(folder, "wakeup_steady.txt", args)
    data = read_wrdata(os.path.join(folder, "wakeup_tone.txt"),
                       scale="time")
    start = power.start_in_power_down(
        data.scale, data.real("i(v.xsupply.vpin)"), args.edge,
        args.start_amps, "wake-up")
    settle, step_db = settling.amplitude_settling(
        data.scale, data.real("v(outp)"), data.real("v(outn)"),
        args.tone, args.edge, final, args.band_db, args.amp_hold,
        args.window_periods, args.hop_periods, args.amp_span)
    return [("amp_settle_ns", 1e9 * settle),
            ("amp_step_db", step_db),
            ("amp_final_v", final),
            ("start_current_ua", 1e6 * start)]


BENCHES = {
    "sparams":     sparams,
    "ac":          ac,
    "noise":       noise_bench,
    "psrr":        psrr,
    "function":    function,
    "twotone":     two_tone,
    "compression": compression_bench,
    "modechange":  modechange,
    "pins":        pins,
    "powerdown":   powerdown,
    "wakeup":      wakeup,
    "wakeup_tone": wakeup_tone,
}


# ---- Command line ----------------------------------------------------

def _amplitude_options(bench, span):
    """Options of a tone amplitude's settling after an edge."""
    bench.add_argument("--band-db", type=float, default=0.5,
                       help="amplitude band about its final value, dB")
    bench.add_argument("--steady-from", type=float, default=10e-9,
                       help="start of the steady stretch of the steady "
                            "run, s")
    bench.add_argument("--steady-spread-db", type=float, default=0.05,
                       help="largest spread of the steady run's windows, "
                            "dB")
    bench.add_argument("--amp-hold", type=float, default=30e-9,
                       help="least settled stretch before the end of "
                            "the tone record, s")
    bench.add_argument("--amp-span", type=float, default=span,
                       help="least length of the tone record after the "
                            "edge, s")
    bench.add_argument("--window-periods", type=float, default=4,
                       help="periods in each sliding fit")
    bench.add_argument("--hop-periods", type=float, default=1,
                       help="periods between sliding fits")


def _dc_options(bench, hold):
    """Options of the mixer gates' DC settling after an edge."""
    bench.add_argument("--dc-band", type=float, default=10e-3,
                       help="gate band about its final DC level, V")
    bench.add_argument("--dc-hold", type=float, default=hold,
                       help="least settled stretch before the end of "
                            "the DC record, s")
    bench.add_argument("--dc-rest-spread", type=float, default=1e-3,
                       help="largest departure of a gate from its rest "
                            "level before the edge, V")


def _parser():
    parser = CommandParser(prog=PROG,
                           description="Print a bench's figures.")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    benches = parser.add_subparsers(dest="bench", required=True,
                                    parser_class=CommandParser)
    for name in ("sparams", "ac", "psrr"):
        benches.add_parser(name, parents=[common])
    bench = benches.add_parser("noise", parents=[common])
    bench.add_argument("--source-column", default="onoise_r.xsrc.rsource",
                       help="noise column of the source resistor")
    bench.add_argument("--deck", default="run.sp",
                       help="deck as it ran, in the run folder")
    bench.add_argument("--gate-net", default="xdut.vbcg",
                       help="flattened net of the CG gates")
    bench.add_argument("--input-net", default="rfin",
                       help="flattened input net on the CG diffusions")
    bench.add_argument("--schematic", default="build/xschem/cg_stage.spice",
                       help="schematic netlist of the CG cell (relative: "
                            "to the working folder, else the repository)")
    bench.add_argument("--schematic-subckt", default="cg_stage",
                       help="CG cell's subcircuit in the schematic")
    bench.add_argument("--schematic-gate", default="vbcg",
                       help="its port on the CG gates")
    bench.add_argument("--schematic-input", default="rfin",
                       help="its port on the CG input")
    bench = benches.add_parser("function", parents=[common])
    bench.add_argument("--tone", type=float, default=TONE_HZ,
                       help="tone frequency in Hz")
    bench.add_argument("--quiet-end", type=float, required=True,
                       metavar="T1", help="end of the quiet start, s")
    bench.add_argument("--window", type=float, nargs=2, required=True,
                       metavar=("T2", "T3"), help="tone fit window, s")
    bench.add_argument("--vdd", type=float,
                       help="supply voltage (default $SIGNOFF_VDD)")
    bench = benches.add_parser("twotone", parents=[common])
    bench.add_argument("--emf", type=float, required=True,
                       help="peak EMF of each tone as the deck states, V "
                            "($SIGNOFF_TONE_EMF takes its place)")
    bench.add_argument("--tones", type=float, nargs=2, required=True,
                       metavar=("F1", "F2"), help="tone frequencies, Hz")
    bench.add_argument("--window", type=float, nargs=2, required=True,
                       metavar=("T1", "T2"), help="fit window, s")
    bench = benches.add_parser("compression", parents=[common])
    bench.add_argument("--tone", type=float, default=TONE_HZ,
                       help="tone frequency in Hz")
    bench.add_argument("--steps", type=int, required=True,
                       help="number of power steps")
    bench.add_argument("--lead-periods", type=float, required=True,
                       help="extra periods of the first step")
    bench.add_argument("--dwell-periods", type=float, required=True,
                       help="periods of each step")
    bench.add_argument("--fit-periods", type=float, required=True,
                       help="periods fitted at the end of each step")
    bench = benches.add_parser("pins", parents=[common])
    bench.add_argument("--driver-ohm", type=float, default=1e3,
                       help="series resistance of the pin driver, ohm")
    bench.add_argument("--span", type=float, default=1e-9,
                       help="averaged end of each record, s")
    bench = benches.add_parser("modechange", parents=[common])
    bench.add_argument("--tone", type=float, default=TONE_HZ,
                       help="tone frequency in Hz")
    bench.add_argument("--edge", type=float, required=True,
                       help="time of the gain_low edge as the deck "
                            "states, s ($SIGNOFF_GAIN_EDGE takes its "
                            "place)")
    _amplitude_options(bench, span=230e-9)
    _dc_options(bench, hold=300e-9)
    bench = benches.add_parser("powerdown", parents=[common])
    bench.add_argument("--edge", type=float, required=True,
                       help="time of the enable edge as the deck states, s")
    bench.add_argument("--turn-off-amps", type=float, default=10e-6,
                       help="vdd-pin current that ends the turn-off, A")
    bench.add_argument("--hold", type=float, default=1e-6,
                       help="least stretch below it before the end of "
                            "the record, s")
    bench.add_argument("--span", type=float, default=0.5e-6,
                       help="averaged end of the record, s")
    for name in ("wakeup", "wakeup_tone"):
        bench = benches.add_parser(name, parents=[common])
        bench.add_argument("--edge", type=float, required=True,
                           help="time of the enable edge as the deck "
                                "states, s")
        bench.add_argument("--start-amps", type=float, default=10e-6,
                           help="vdd-pin current before the edge below "
                                "which the record starts in power-down, A")
    bench = benches.choices["wakeup"]
    _dc_options(bench, hold=0.5e-6)
    bench.add_argument("--span", type=float, default=0.2e-6,
                       help="averaged end of the record for the supply "
                            "current, s")
    bench = benches.choices["wakeup_tone"]
    bench.add_argument("--tone", type=float, default=TONE_HZ,
                       help="tone frequency in Hz")
    _amplitude_options(bench, span=1.03e-6)
    return parser


def _format(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return f"{name} = {value:.12g}"


def main(argv=None):
    args = _parser().parse_args(argv)

    def work():
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no --dir and SIGNOFF_DIR is not set")
        if not os.path.isdir(folder):
            raise MeasureError(f"{folder}: run folder not found")
        return [_format(name, value)
                for name, value in BENCHES[args.bench](folder, args)]

    return run_command(PROG, work)


if __name__ == "__main__":
    sys.exit(main())
