# ----------------------------------------------------------------------
# model.py  --  gain, canceling, noise and IIP3 from block simulations
# ----------------------------------------------------------------------
import csv
import dataclasses
import math
import os
import subprocess
import sys

import numpy as np

from prance import MeasureError, netlist, noise, spice
from prance.wrdata import index_at, read_wrdata

PROG      = "prance.model"
BOLTZMANN = 1.380649e-23
T0_K      = 290.0
RS_OHM    = 50.0
TONE_HZ   = 2.4e9
CELL      = "prance_lna"
DUT       = "xdut"
SWEEP     = "lin 100 0.1g 10g"          # 0.1 GHz steps, so 2.4 GHz is a point
STEP_V    = 0.02
CS_STEPS  = (0.9, 1.1)


# ======================================================================
#  Block parameters
# ======================================================================

@dataclasses.dataclass
class Blocks:
    """Block parameters at one corner.

    Transfers are arrays over freq. v(rfin) is the input node, the
    outputs are v(outp) - v(outn). An injection transfer t_X is the
    differential output for 1 A into node X (or 1 V in series with a
    winding), with the source connected and quiet. Densities s_X are
    drain noise currents in A^2/Hz over freq, of each device alone at
    its operating point.
    """
    freq:        np.ndarray
    temp_k:      float
    h_in:        np.ndarray     # v(rfin) per volt of source EMF
    a_cg:        np.ndarray     # v(outcg) / v(rfin)
    a_cs:        np.ndarray     # v(outcs) / v(rfin), inverting
    a_gate:      np.ndarray     # v(CS gate) / v(rfin)
    a_sfp:       np.ndarray     # v(outp) / v(outcg)
    a_sfn:       np.ndarray     # v(outn) / v(outcs)
    z_in:        np.ndarray     # rfin node, everything attached
    z_cg:        np.ndarray     # outcg node
    z_cs:        np.ndarray     # outcs node
    z_op:        np.ndarray     # outp node
    z_on:        np.ndarray     # outn node
    g_cg:        float          # gm + gmb of the CG device
    r_cg:        float
    r_cs:        float
    s_cg:        np.ndarray
    s_cs:        np.ndarray
    s_cg_cascode: np.ndarray
    s_cs_cascode: np.ndarray
    s_sfp:       np.ndarray
    s_sfn:       np.ndarray
    s_sinkp:     np.ndarray
    s_sinkn:     np.ndarray
    t_cg_drain:  np.ndarray     # CG drain, the cascode's source (ncg)
    t_cs_drain:  np.ndarray     # CS drain, the cascode's source (ncs)
    r_primary:   float
    t_primary:   np.ndarray
    r_secondary: float
    t_secondary: np.ndarray
    gate_resistors: list        # (resistance, transfer) of each CS gate
    bias_lines:  list           # (resistance, transfer) of each filter
    r_load:      float          # mixer model's series resistor
    t_loadp:     np.ndarray
    t_loadn:     np.ndarray
    b2_cg:       float          # d2 I / d v_source^2 / 2, A/V^2
    b3_cg:       float          # d3 I / d v_source^3 / 6, A/V^3
    d2_cs:       float          # d2 I / d v_gate^2 / 2
    d3_cs:       float          # d3 I / d v_gate^3 / 6
    f3_sfp:      float          # d3 I / d v_gs^3 / 6
    f3_sfn:      float


def _finite(name, value):
    array = np.asarray(value)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasureError(f"block figure {name} is missing or not finite")


def check_blocks(blocks):
    """Every block figure must be present and finite."""
    for field in dataclasses.fields(blocks):
        value = getattr(blocks, field.name)
        if field.name in ("bias_lines", "gate_resistors"):
            if not value:
                raise MeasureError(f"block figure {field.name} is empty")
            for resistance, transfer in value:
                _finite(f"{field.name} resistance", resistance)
                _finite(f"{field.name} transfer", transfer)
                if resistance <= 0:
                    raise MeasureError(f"block figure {field.name} has a "
                                       f"resistance of {resistance}")
            continue
        _finite(field.name, value)
    for name in ("r_cg", "r_cs", "r_load", "temp_k"):
        if getattr(blocks, name) <= 0:
            raise MeasureError(f"block figure {name} must be positive")


# ======================================================================
#  Gain and balance
# ======================================================================

def cg_path(blocks):
    return blocks.a_sfp * blocks.a_cg


def cs_path(blocks, cs_scale=1.0):
    return blocks.a_sfn * blocks.a_cs * cs_scale


def differential_gain(blocks, cs_scale=1.0):
    """A = ASF,p ACG - ASF,n ACS, from the input node."""
    return cg_path(blocks) - cs_path(blocks, cs_scale)


def imbalance_db(blocks, cs_scale=1.0):
    """|outp| / |outn| in dB."""
    return 20 * np.log10(np.abs(cg_path(blocks))
                         / np.abs(cs_path(blocks, cs_scale)))


def source_side_impedance(blocks):
    """ZS at rfin without the CG device's own gm + gmb."""
    return 1.0 / (1.0 / blocks.z_in - blocks.g_cg)


def cancel_ratio(blocks, cs_scale=1.0):
    """CS path gain over the gain that cancels the CG noise.

    The CG channel noise cancels when the CS path equals the CG path
    over (gm + gmb) ZS, so the ratio is 1 (0 dB) at perfect canceling.
    With the input matched, (gm + gmb) ZS = 1 and canceling coincides
    with balance.
    """
    return (-cs_path(blocks, cs_scale) * blocks.g_cg
            * source_side_impedance(blocks) / cg_path(blocks))


# ======================================================================
#  Noise
# ======================================================================

def _power(value):
    return np.abs(value) ** 2


def from_rfin(blocks, cs_scale=1.0):
    """Differential output for 1 A into rfin."""
    return blocks.z_in * differential_gain(blocks, cs_scale)


def from_outcg(blocks):
    return blocks.z_cg * blocks.a_sfp


def from_outcs(blocks):
    return -blocks.z_cs * blocks.a_sfn


def source_noise(blocks, cs_scale=1.0):
    """4 k T0 Rs through the source's own transfer."""
    return 4 * BOLTZMANN * T0_K * RS_OHM * _power(
        blocks.h_in * differential_gain(blocks, cs_scale))


def noise_terms(blocks, cs_scale=1.0):
    """Output noise density of every source of the budget, V^2/Hz.

    A channel current runs from drain to source. The CG's enters rfin
    and leaves its drain behind the cascode, and its two paths cancel
    when the CS gain is right. The CS current leaves its drain, a
    cascode's enters its source node and leaves its drain, and follower
    and sink currents enter or leave the output node.
    """
    kt4 = 4 * BOLTZMANN * blocks.temp_k
    rfin = from_rfin(blocks, cs_scale)
    outcg = from_outcg(blocks)
    outcs = from_outcs(blocks)
    bias = sum(kt4 / resistance * _power(transfer)
               for resistance, transfer in blocks.bias_lines)
    return {
        "cg_channel":    blocks.s_cg * _power(rfin - blocks.t_cg_drain),
        "cs_channel":    blocks.s_cs * cs_scale * _power(blocks.t_cs_drain),
        "rcg":           kt4 / blocks.r_cg * _power(outcg),
        "rcs":           kt4 / blocks.r_cs * _power(outcs),
        "primary":       kt4 * blocks.r_primary * _power(blocks.t_primary),
        "secondary":     kt4 * blocks.r_secondary
                         * _power(blocks.t_secondary),
        "followers":     blocks.s_sfp * _power(blocks.z_op)
                         + blocks.s_sfn * _power(blocks.z_on),
        "sinks":         blocks.s_sinkp * _power(blocks.z_op)
                         + blocks.s_sinkn * _power(blocks.z_on),
        "cascodes":      blocks.s_cg_cascode
                         * _power(blocks.t_cg_drain - outcg)
                         + blocks.s_cs_cascode
                         * _power(blocks.t_cs_drain - outcs),
        "gate_resistor": sum(kt4 / resistance * _power(transfer)
                             for resistance, transfer
                             in blocks.gate_resistors),
        "bias_lines":    bias * np.ones_like(blocks.freq),
        "mixer_load":    kt4 * blocks.r_load
                         * (_power(blocks.t_loadp) + _power(blocks.t_loadn)),
    }


def noise_factor(blocks, cs_scale=1.0):
    """F = 1 + (sum of the added output noise) / (the source's)."""
    added = sum(noise_terms(blocks, cs_scale).values())
    return 1.0 + added / source_noise(blocks, cs_scale)


def noise_figure_db(blocks, cs_scale=1.0):
    return 10 * np.log10(noise_factor(blocks, cs_scale))


def noise_shares(blocks, index):
    """Each term's share of F - 1 at one frequency, in percent."""
    terms = noise_terms(blocks)
    added = sum(value[index] for value in terms.values())
    return {name: 100 * value[index] / added
            for name, value in terms.items()}


# ======================================================================
#  Distortion
# ======================================================================

def _at(values, freq, target):
    """A complex transfer at one frequency, interpolated on the sweep
    and held at its ends."""
    return complex(np.interp(target, freq, values.real),
                   np.interp(target, freq, values.imag))


def second_order_interaction(blocks, index):
    """Cubic coefficient that the two square terms make together.

    The CG's square current lands on rfin at the tone spacing and at
    twice the tone, reaches the CS gate through the transformer, and
    mixes there with the tone through the CS device's own square term.
    The spacing is taken at the sweep's lowest frequency.
    """
    freq = blocks.freq
    tone = freq[index]
    gate = blocks.a_gate[index]
    low, double = freq[0], 2 * tone
    bracket = (gate * _at(blocks.a_gate, freq, low)
               * _at(blocks.z_in, freq, low)
               + np.conj(gate) * _at(blocks.a_gate, freq, double)
               * _at(blocks.z_in, freq, double) / 2)
    return (-4.0 / 3.0 * blocks.d2_cs * blocks.b2_cg * bracket
            * blocks.t_cs_drain[index])


def third_order_output(blocks, index):
    """Cubic coefficient of the differential output in v(rfin).

    The CG device's cubic current takes the CG noise's path, so it
    cancels with it. The CS cubic current is driven by the gate voltage
    ACS,g vin, and each follower's by its own vgs = (1 - ASF) vin,g.
    The square terms add through the CS gate.
    """
    i = index
    rfin_to_out = from_rfin(blocks)[i] - blocks.t_cg_drain[i]
    gate = blocks.a_gate[i]
    sfp_vgs = (1 - blocks.a_sfp[i]) * blocks.a_cg[i]
    sfn_vgs = (1 - blocks.a_sfn[i]) * blocks.a_cs[i]
    return (blocks.b3_cg * rfin_to_out
            - blocks.d3_cs * gate * abs(gate) ** 2 * blocks.t_cs_drain[i]
            + blocks.f3_sfp * sfp_vgs * abs(sfp_vgs) ** 2 * blocks.z_op[i]
            - blocks.f3_sfn * sfn_vgs * abs(sfn_vgs) ** 2 * blocks.z_on[i]
            + second_order_interaction(blocks, i))


def iip3_dbm(blocks, index):
    """Input intercept in dBm of available power per tone.

    The intercept amplitude at rfin is sqrt(4/3 |A1/A3|), and the
    source EMF that gives it is that over |h_in|.
    """
    linear = abs(differential_gain(blocks)[index])
    cubic = abs(third_order_output(blocks, index))
    if cubic == 0:
        raise MeasureError("the third-order coefficient is zero")
    amplitude = math.sqrt(4.0 / 3.0 * linear / cubic)
    emf = amplitude / abs(blocks.h_in[index])
    return 10 * math.log10(emf ** 2 / (8 * RS_OHM) / 1e-3)


# ======================================================================
#  Block simulations
# ======================================================================

@dataclasses.dataclass
class Group:
    """Parallel fingers of one device of the amplifier."""
    name:    str
    devices: list

    @property
    def first(self):
        return self.devices[0]

    @property
    def scale(self):
        """Total width over the width of the first finger."""
        return (netlist.total_width(self.devices)
                / netlist.device_width(self.first))


def _with_nets(devices, gate=None, diffusion=None, kind=netlist.is_kit_nmos):
    found = []
    for device in devices:
        if not kind(device.cell):
            continue
        drain, device_gate, source = netlist.mosfet_terminals(device)
        if gate is not None and device_gate != gate:
            continue
        if diffusion is not None and diffusion not in (drain, source):
            continue
        found.append(device)
    return found


def _other_diffusion(device, net):
    drain, _, source = netlist.mosfet_terminals(device)
    return source if drain == net else drain


def _is_lvt(cell):
    return cell.lower().endswith("_lvt")


def _one_net(devices, pick, what):
    nets = {pick(device) for device in devices}
    if len(nets) != 1:
        raise MeasureError(f"{what}: expected one net, found "
                           f"{sorted(nets) or 'none'}")
    return nets.pop()


# Cascode gate lines that conduct into the loads in HG: the always-on
# units and the switched load units. The dump units are off in HG.
CASCODE_LINES = ("vbcas", "vbsw")


def _cascodes(devices, output):
    found = []
    for line in CASCODE_LINES:
        found += _with_nets(devices, line, output)
    return found


def find_groups(devices):
    """The amplifier's device groups and its inner nets, by their nets.
    The CS device may be split into groups with gates of their own."""
    def group(name, found):
        if not found:
            raise MeasureError(f"no devices found for the {name}")
        return Group(name, found)

    standard = [device for device in devices
                if not _is_lvt(device.cell)]
    cg = group("CG device", netlist.find_cg_devices(standard, "vbcg",
                                                    "rfin"))
    cg_cascode = group("CG cascode", _cascodes(standard, "outcg"))
    cs_cascode = group("CS cascode", _cascodes(standard, "outcs"))
    cg_drain = _one_net(cg_cascode.devices,
                        lambda d: _other_diffusion(d, "outcg"),
                        "CG cascode source")
    cs_drain = _one_net(cs_cascode.devices,
                        lambda d: _other_diffusion(d, "outcs"),
                        "CS cascode source")
    cs = group("CS device", [device for device in
                             _with_nets(standard, None, cs_drain)
                             if _other_diffusion(device, cs_drain) == "vss"
                             and device not in cs_cascode.devices])
    cs_gates = sorted({device.nets[1] for device in cs.devices})
    lvt = [device for device in devices if _is_lvt(device.cell)]
    groups = {
        "cg": cg, "cs": cs, "cg_cascode": cg_cascode,
        "cs_cascode": cs_cascode,
        "sfp": group("outp follower", _with_nets(lvt, "outcg", "outp",
                                                 kind=_is_lvt)),
        "sfn": group("outn follower", _with_nets(lvt, "outcs", "outn",
                                                 kind=_is_lvt)),
        "sinkp": group("outp sink", _with_nets(standard, "vbsf", "outp")),
        "sinkn": group("outn sink", _with_nets(standard, "vbsf", "outn")),
    }
    nets = {"cg_drain": cg_drain, "cs_drain": cs_drain,
            "cs_gate": cs_gates[0], "cs_gates": cs_gates}
    return groups, nets


def _is_resistor(cell):
    return "__res_" in cell.lower()


def find_resistor(devices, first, second):
    """The one kit resistor between two nets."""
    found = [device for device in devices if _is_resistor(device.cell)
             and {device.nets[0], device.nets[1]} == {first, second}]
    if len(found) != 1:
        raise MeasureError(f"expected one resistor between {first} and "
                           f"{second}, found {len(found)}")
    return found[0]


def find_gate_resistor(devices, gate):
    """The one kit resistor that feeds a CS gate its bias."""
    found = [device for device in devices if _is_resistor(device.cell)
             and gate in device.nets[:2]]
    if len(found) != 1:
        raise MeasureError(f"expected one resistor on the CS gate {gate}, "
                           f"found {len(found)}")
    return found[0]


def find_bias_filters(devices):
    """Each RC filter's resistor, from the mirror's nb line to the
    filtered vb line."""
    filters = {}
    for line in ("vbcg", "vbcas", "vbcs", "vbsf"):
        mirror = "nb" + line[2:]
        found = [device for device in devices if _is_resistor(device.cell)
                 and line in device.nets[:2]
                 and any(net.endswith(mirror) for net in device.nets[:2])]
        if len(found) != 1:
            raise MeasureError(f"expected one filter resistor on {line}, "
                               f"found {len(found)}")
        filters[line] = found[0]
    return filters


def _node(net):
    return f"{DUT}.{net}"


def _resistor_parts(device):
    """ngspice names of the kit resistor's head and body elements."""
    path = f"{DUT}.{device.path.lower()}"
    if device.cell.lower() != "sky130_fd_pr__res_high_po" and \
            device.cell.lower() != "sky130_fd_pr__res_generic_po":
        path += ".x0"
    return [f"@r.{path}.rhead[resistance]", f"@r.{path}.rbody[resistance]"]


def _mosfet(device, quantity):
    return f"@m.{DUT}.{device.path.lower()}.m{device.cell.lower()}" \
           f"[{quantity}]"


# The injection points: (name, ngspice source, what it drives)
def injections(nets):
    points = [("rfin", "iinj_rfin"), ("outcg", "iinj_outcg"),
              ("outcs", "iinj_outcs"), ("outp", "iinj_outp"),
              ("outn", "iinj_outn"), ("cg_drain", "iinj_cg_drain"),
              ("cs_drain", "iinj_cs_drain")]
    points += [(f"cs_gate{index}", f"iinj_cs_gate{index}")
               for index in range(len(nets["cs_gates"]))]
    points += [(line, f"iinj_{line}")
               for line in ("vbcg", "vbcas", "vbcs", "vbsf")]
    points += [("primary", "v.xat.vprobe"), ("secondary", "v.xat.vwinding"),
               ("loadp", "v.xmixp.vload"), ("loadn", "v.xmixn.vload")]
    return points


def _injection_node(name, nets):
    inner = {"outcg": "outcg", "outcs": "outcs",
             "cg_drain": nets["cg_drain"], "cs_drain": nets["cs_drain"],
             "vbcg": "vbcg", "vbcas": "vbcas", "vbcs": "vbcs",
             "vbsf": "vbsf"}
    inner.update((f"cs_gate{index}", gate)
                 for index, gate in enumerate(nets["cs_gates"]))
    if name in inner:
        return _node(inner[name])
    return name


def amplifier_deck(header, cells, groups, nets, resistors):
    """Operating point, signal and injection sweeps and the whole
    amplifier's noise, in the bench harness."""
    lines = ["Prance model: block parameters of the amplifier",
             f".include {header}", f".include {cells}"]
    lines += spice.harness_lines()
    lines += ["vsupply vext 0 dc {vdd}",
              "vsrc    emf  0 dc 0 ac 1",
              "xsrc    emf  ant source50"]
    for name, source in injections(nets):
        if source.startswith("iinj_"):
            lines.append(f"{source} 0 {_injection_node(name, nets)} "
                         f"dc 0 ac 0")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op"]

    echoes = []
    for key, group in groups.items():
        for quantity in ("gm", "gmbs", "id", "vgs", "vds", "vbs"):
            echoes.append((f"{key}_{quantity}",
                           _mosfet(group.first, quantity)))
    for key, device in resistors.items():
        head, body = _resistor_parts(device)
        echoes.append((f"r_{key}", f"{head}+{body}"))
    echoes += [("r_primary", "@r.xat.rprimary[resistance]"),
               ("r_secondary", "@r.xat.rsecondary[resistance]"),
               ("r_load", "@r.xmixp.rswitch[resistance]"),
               ("i_cg", "i(v.xat.vprobe)"),
               ("v_vdd", "v(vdd)"),
               ("v_outcg", f"v({_node('outcg')})"),
               ("v_outcs", f"v({_node('outcs')})")]
    for name, expression in echoes:
        lines.append(f"let {name} = {expression}")
        lines.append(f'echo "{name} = $&{name}"')

    saved = (f"v(rfin) v({_node('outcg')}) v({_node('outcs')}) "
             f"v({_node(nets['cs_gate'])}) v(outp) v(outn)")
    lines += [f"ac {SWEEP}", f"wrdata drive.txt {saved}",
              "alter @vsrc[acmag] = 0"]
    for name, source in injections(nets):
        node = _injection_node(name, nets)
        probe = f" v({node})" if source.startswith("iinj_") and \
            node not in ("outp", "outn") else ""
        lines += [f"alter @{source}[acmag] = 1", f"ac {SWEEP}",
                  f"wrdata inject_{name}.txt v(outp) v(outn){probe}",
                  f"alter @{source}[acmag] = 0"]
    lines += ["alter @vsrc[acmag] = 1",
              "noise v(outp,outn) vsrc lin 1 2.4g 2.4g 1",
              "setplot noise1", "wrdata transistor_noise.txt all",
              ".endc", ".end"]
    return lines, [name for name, _ in echoes]


# Terminal swept for the distortion coefficients of each group
SWEPT = {"cg": "source", "cs": "gate", "sfp": "gate", "sfn": "gate"}


def oriented_bias(op, key):
    """vgs, vds and vbs of a group's first finger with its drain at the
    higher voltage. Extraction assigns drain and source by geometry, so
    a finger can be listed the other way round."""
    vgs, vds, vbs = (op[f"{key}_{name}"] for name in ("vgs", "vds", "vbs"))
    if vds < 0:
        vgs, vbs, vds = vgs - vds, vbs - vds, -vds
    return vgs, vds, vbs


def device_deck(header, groups, op):
    """Each device alone at its operating point: its drain noise
    current at the tone and its current against the swept terminal."""
    lines = ["Prance model: devices at their operating points",
             f".include {header}"]
    for key, group in groups.items():
        device = group.first
        params = " ".join(f"{name}={value}"
                          for name, value in device.params.items()
                          if name.lower() in ("w", "l", "nf"))
        vgs, vds, vbs = oriented_bias(op, key)
        lines += [f"vg_{key} g_{key} 0 dc {vgs!r} ac 1",
                  f"vd_{key} d_{key} 0 dc {vds!r}",
                  f"vb_{key} b_{key} 0 dc {vbs!r}",
                  f"vs_{key} s_{key} 0 dc 0",
                  f"vm_{key} d_{key} dm_{key} 0",
                  f"x_{key} dm_{key} g_{key} s_{key} b_{key} "
                  f"{device.cell} {params}",
                  f"h_{key} out_{key} 0 vm_{key} 1"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for key in groups:
        lines += [f"noise v(out_{key}) vg_{key} {SWEEP}",
                  "setplot noise1",
                  f"wrdata device_noise_{key}.txt onoise_spectrum",
                  "destroy all"]
    for key, terminal in SWEPT.items():
        source = f"vs_{key}" if terminal == "source" else f"vg_{key}"
        centre = 0.0 if terminal == "source" else oriented_bias(op, key)[0]
        lines += [f"dc {source} {centre - STEP_V!r} {centre + STEP_V!r} "
                  f"{STEP_V / 20!r}",
                  f"wrdata device_dc_{key}.txt i(vm_{key})",
                  "destroy all"]
    lines += [".endc", ".end"]
    return lines


def taylor_coefficient(voltage, current, centre, order):
    """Taylor coefficient of current(voltage) at centre, from a
    fifth-order fit."""
    x = np.asarray(voltage, dtype=float) - centre
    y = np.asarray(current, dtype=float)
    if x.size < 8 or not np.all(np.isfinite(y)):
        raise MeasureError("the DC sweep has too few or bad points")
    return float(np.polynomial.polynomial.polyfit(x, y, 5)[order])


def _ratio(numerator, denominator, what):
    if np.any(denominator == 0):
        raise MeasureError(f"{what}: division by zero")
    return numerator / denominator


def read_blocks(folder, op, groups, nets, temp_k):
    """Block parameters from the files that the two decks wrote."""
    def sweep(name):
        return read_wrdata(os.path.join(folder, name), scale="frequency")

    drive = sweep("drive.txt")
    freq = drive.scale
    rfin = drive.complex("v(rfin)")
    outcg = drive.complex(f"v({_node('outcg')})")
    outcs = drive.complex(f"v({_node('outcs')})")
    gate = drive.complex(f"v({_node(nets['cs_gate'])})")
    outp, outn = drive.complex("v(outp)"), drive.complex("v(outn)")

    injected = {}
    impedance = {}
    for name, source in injections(nets):
        data = sweep(f"inject_{name}.txt")
        if data.scale.shape != freq.shape or \
                not np.allclose(data.scale, freq, rtol=1e-9, atol=0):
            raise MeasureError(f"{data.path}: frequencies differ from "
                               f"drive.txt")
        injected[name] = data.complex("v(outp)") - data.complex("v(outn)")
        if source.startswith("iinj_"):
            node = _injection_node(name, nets)
            impedance[name] = data.complex(f"v({node})")

    def density(key):
        data = read_wrdata(os.path.join(folder, f"device_noise_{key}.txt"),
                           scale="frequency")
        if data.scale.shape != freq.shape or \
                not np.allclose(data.scale, freq, rtol=1e-9, atol=0):
            raise MeasureError(f"{data.path}: frequencies differ from "
                               f"drive.txt")
        return data.real("onoise_spectrum") ** 2 * groups[key].scale

    def coefficient(key, order):
        data = read_wrdata(os.path.join(folder, f"device_dc_{key}.txt"),
                           scale="v-sweep")
        centre = 0.0 if SWEPT[key] == "source" \
            else oriented_bias(op, key)[0]
        return taylor_coefficient(data.scale, data.real(f"i(vm_{key})"),
                                  centre, order) * groups[key].scale

    i_cs = abs(op["cs_id"]) * groups["cs"].scale
    blocks = Blocks(
        freq=freq, temp_k=temp_k,
        h_in=rfin,
        a_cg=_ratio(outcg, rfin, "ACG"),
        a_cs=_ratio(outcs, rfin, "ACS"),
        a_gate=_ratio(gate, rfin, "CS gate"),
        a_sfp=_ratio(outp, outcg, "outp follower"),
        a_sfn=_ratio(outn, outcs, "outn follower"),
        z_in=impedance["rfin"], z_cg=impedance["outcg"],
        z_cs=impedance["outcs"], z_op=impedance["outp"],
        z_on=impedance["outn"],
        g_cg=(op["cg_gm"] + op["cg_gmbs"]) * groups["cg"].scale,
        r_cg=(op["v_vdd"] - op["v_outcg"]) / op["i_cg"],
        r_cs=(op["v_vdd"] - op["v_outcs"]) / i_cs,
        s_cg=density("cg"), s_cs=density("cs"),
        s_cg_cascode=density("cg_cascode"),
        s_cs_cascode=density("cs_cascode"),
        s_sfp=density("sfp"), s_sfn=density("sfn"),
        s_sinkp=density("sinkp"), s_sinkn=density("sinkn"),
        t_cg_drain=injected["cg_drain"], t_cs_drain=injected["cs_drain"],
        r_primary=op["r_primary"], t_primary=injected["primary"],
        r_secondary=op["r_secondary"], t_secondary=injected["secondary"],
        gate_resistors=[(op[f"r_gate{index}"], injected[f"cs_gate{index}"])
                        for index in range(len(nets["cs_gates"]))],
        bias_lines=[(op[f"r_{line}"], injected[line])
                    for line in ("vbcg", "vbcas", "vbcs", "vbsf")],
        r_load=op["r_load"], t_loadp=injected["loadp"],
        t_loadn=injected["loadn"],
        b2_cg=coefficient("cg", 2), b3_cg=coefficient("cg", 3),
        d2_cs=coefficient("cs", 2), d3_cs=coefficient("cs", 3),
        f3_sfp=coefficient("sfp", 3), f3_sfn=coefficient("sfn", 3))
    check_blocks(blocks)
    return blocks


def transistor_noise_figure(folder, temp_k):
    """The whole amplifier's .noise at the tone, source at 290 K."""
    data = read_wrdata(os.path.join(folder, "transistor_noise.txt"),
                       scale="frequency")
    index = index_at(data.scale, TONE_HZ, 1e6)
    total = data.real("onoise_spectrum")[index:index + 1]
    source = data.real("onoise_r.xsrc.rsource")[index:index + 1]
    return float(noise.noise_figure_db(total, source, temp_k)[0])


# ======================================================================
#  Command bench
# ======================================================================

def simulate(environ):
    folder, header, cells = spice.require(environ)
    temp_k = noise.temperature_kelvin(environ)

    devices = netlist.flatten(netlist.read_netlist(cells, title=False),
                              top=CELL)
    groups, nets = find_groups(devices)
    resistors = {f"gate{index}": find_gate_resistor(devices, gate)
                 for index, gate in enumerate(nets["cs_gates"])}
    resistors.update(find_bias_filters(devices))

    lines, names = amplifier_deck(header, cells, groups, nets, resistors)
    op = spice.read_values(spice.run_deck(folder, "model_amplifier.sp",
                                          lines), names)
    spice.run_deck(folder, "model_devices.sp",
                   device_deck(header, groups, op))
    blocks = read_blocks(folder, op, groups, nets, temp_k)
    return blocks, transistor_noise_figure(folder, temp_k)


def figures(blocks, nf_transistor_db):
    index = index_at(blocks.freq, TONE_HZ, 1e6)
    nf_db = float(noise_figure_db(blocks)[index])
    cancel_db = float(20 * np.log10(np.abs(cancel_ratio(blocks)[index])))
    result = [
        ("nf_db", nf_db),
        ("nf_transistor_db", nf_transistor_db),
        ("nf_error_db", abs(nf_db - nf_transistor_db)),
        ("gain_db", float(20 * np.log10(
            np.abs(differential_gain(blocks)[index])))),
        ("imbalance_db", float(abs(imbalance_db(blocks)[index]))),
        ("cancel_ratio_db", cancel_db),
        ("cancel_error_db", abs(cancel_db)),
        ("iip3_dbm", iip3_dbm(blocks, index)),
    ]
    for scale, tag in zip(CS_STEPS, ("low", "high")):
        result += [
            (f"nf_cs_{tag}_db", float(noise_figure_db(blocks, scale)[index])),
            (f"imbalance_cs_{tag}_db",
             float(abs(imbalance_db(blocks, scale)[index]))),
        ]
    for name, share in noise_shares(blocks, index).items():
        result.append((f"share_{name}_pct", share))
    return result


def write_sweep(path, blocks):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "nf_db"])
        for frequency, value in zip(blocks.freq, noise_figure_db(blocks)):
            writer.writerow([repr(float(frequency)), repr(float(value))])


def main():
    try:
        blocks, nf_transistor_db = simulate(os.environ)
        lines = figures(blocks, nf_transistor_db)
        write_sweep(os.path.join(os.environ["SIGNOFF_DIR"],
                                 "model_sweep.csv"), blocks)
        text = []
        for name, value in lines:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}")
            text.append(f"{name} = {value:.12g}")
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        sys.stderr.write(f"{PROG}: {error}\n")
        return 1
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
