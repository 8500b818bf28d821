# ----------------------------------------------------------------------
# model.py  --  LNA model composed from block simulations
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
SPACING   = 10e6                     # two-tone spacing, as the transient's
CELL      = "prance_lna"
DUT       = "xdut"
SWEEP     = "lin 100 0.1g 10g"       # 0.1 GHz steps, so 2.4 GHz is a point
LOW       = f"lin 1 {SPACING:g} {SPACING:g}"
CS_STEPS  = (0.9, 1.1)

# (node, its half range in V) of each stage's two-dimensional DC sweep
SWEEP_POINTS = 11
STAGE_RANGES = {
    "cg":  (0.02, 0.10),             # rfin, outcg
    "cs":  (0.02, 0.10),             # CS gates, outcs
    "sfp": (0.01, 0.04),             # vgs, outp
    "sfn": (0.01, 0.04),             # vgs, outn
}
FIT_DEGREE = 5
OUTLIER_FACTOR = 1000
OUTLIER_PASSES = 3
SMOOTH_LIMIT = 1e-3


# ======================================================================
#  Block parameters
# ======================================================================

@dataclasses.dataclass
class Blocks:
    """Block parameters at one corner and gain state.

    Arrays run over freq, whose first point is the two-tone spacing and
    the rest the band sweep. The core-alone figures are taken with rfin
    and aux held by ideal sources at their operating points, so each
    stage sees only its own input and its real load. The input network
    (source, coupling, pads, autotransformer) is simulated without the
    core as a two-port across rfin and aux.
    """
    freq:         np.ndarray
    temp_k:       float

    # input network, ports rfin and aux
    z_net:        np.ndarray      # (F, 2, 2) open-circuit impedances
    e_source:     np.ndarray      # (F, 2) open-circuit volts per volt of EMF
    e_primary:    np.ndarray      # per volt in series with LP
    e_secondary:  np.ndarray      # per volt in series with LS
    r_primary:    float
    r_secondary:  float

    # CG stage
    gm_cg:        float           # gm + gmb of the CG device
    gm_cg_stage:  np.ndarray      # drain current per volt at rfin, at RF
    gm_cg_gate:   float           # gm alone, for its gate line
    y_cg_in:      np.ndarray      # core admittance at rfin
    r_cg:         float
    g_cg_out:     float           # output conductance beside RCG
    c_cg:         float           # output capacitance Cp
    steer_cg:     np.ndarray      # load current per current into ncg
    reverse_cg:   np.ndarray      # current into a held rfin, per amp into ncg

    # CS stage with its coupling capacitor and gate resistors
    gm_cs:        list            # gm of each gate group
    a_gate:       list            # v(gate) / v(aux) of each group
    y_cs_in:      np.ndarray      # core admittance at aux
    r_cs:         float
    g_cs_out:     float
    c_cs:         float           # output capacitance Cn
    steer_cs:     np.ndarray
    reverse_cs:   np.ndarray      # current into a held aux, per amp into ncs

    # followers into the mixer load
    a_sfp:        np.ndarray      # v(outp) / v(outcg)
    a_sfn:        np.ndarray      # v(outn) / v(outcs)
    z_op:         np.ndarray      # outp node
    z_on:         np.ndarray      # outn node
    r_load:       float           # mixer model's series resistor
    t_loadp:      np.ndarray      # v(outp) per volt in that resistor
    t_loadn:      np.ndarray

    # noise densities of each device group at its operating point
    s_cg:         np.ndarray
    s_cs:         list
    s_sfp:        np.ndarray
    s_sfn:        np.ndarray
    s_sinkp:      np.ndarray
    s_sinkn:      np.ndarray
    cascodes:     list            # (path, to_load, density) per gate line
    gate_resistors: list          # (resistance, z_gate, into aux) per group
    bias_lines:   list            # (name, resistance, z_line, gm)

    # weakly nonlinear stages, coefficients of the DC sweeps
    stages:       list            # Stage entries


@dataclasses.dataclass
class Stage:
    """A stage's current into its output nodes as a two-dimensional
    polynomial of its input and output voltages. coefficients[(m, n)] is
    the term in x^m y^n, A/V^(m+n)."""
    name:    str
    control: tuple                # (x node, y node)
    outputs: list                 # (node, coefficients)
    charge:  bool = False         # coefficients are of charge, C/V^k


def _finite(name, value):
    array = np.asarray(value)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasureError(f"block figure {name} is missing or not finite")


def check_blocks(blocks):
    """Every block figure must be present and finite."""
    for field in dataclasses.fields(blocks):
        value = getattr(blocks, field.name)
        if field.name == "stages":
            if not value:
                raise MeasureError("block figure stages is empty")
            for stage in value:
                for node, coefficients in stage.outputs:
                    if not coefficients:
                        raise MeasureError(f"stage {stage.name} has no "
                                           f"coefficients at {node}")
                    _finite(f"{stage.name} coefficients",
                            list(coefficients.values()))
            continue
        if field.name in ("gm_cs", "a_gate", "s_cs", "cascodes",
                          "gate_resistors", "bias_lines"):
            if not value:
                raise MeasureError(f"block figure {field.name} is empty")
            for entry in value:
                parts = entry if isinstance(entry, tuple) else (entry,)
                for part in parts:
                    if not isinstance(part, (str, bool)):
                        _finite(field.name, part)
            continue
        _finite(field.name, value)
    for name in ("r_cg", "r_cs", "r_load", "temp_k", "gm_cg", "c_cg",
                 "c_cs"):
        if getattr(blocks, name) <= 0:
            raise MeasureError(f"block figure {name} must be positive")
    for resistance, *_ in blocks.gate_resistors:
        if resistance <= 0:
            raise MeasureError("a CS gate resistor is not positive")
    if len(blocks.gm_cs) != len(blocks.a_gate) or \
            len(blocks.gm_cs) != len(blocks.s_cs):
        raise MeasureError("the CS gate groups do not match")


# ======================================================================
#  Stages
# ======================================================================

def _omega(blocks):
    return 2 * math.pi * blocks.freq


def z_cg(blocks):
    """Z_CG = 1 / (1/RCG + g_out + j w Cp)."""
    return 1.0 / (1.0 / blocks.r_cg + blocks.g_cg_out
                  + 1j * _omega(blocks) * blocks.c_cg)


def z_cs(blocks):
    """Z_CS = 1 / (1/RCS + g_out + j w Cn)."""
    return 1.0 / (1.0 / blocks.r_cs + blocks.g_cs_out
                  + 1j * _omega(blocks) * blocks.c_cs)


def a_cg(blocks):
    """A_CG = (gm + gmb) sigma_CG Z_CG, rfin to outcg."""
    return blocks.gm_cg_stage * blocks.steer_cg * z_cg(blocks)


def gm_cs_effective(blocks, cs_scale=1.0):
    """Sum of gm a_gate over the CS gate groups, from aux."""
    return cs_scale * sum(gm * gate for gm, gate
                          in zip(blocks.gm_cs, blocks.a_gate))


def a_cs(blocks, cs_scale=1.0):
    """A_CS = -gmCS sigma_CS Z_CS, aux to outcs, inverting."""
    return -gm_cs_effective(blocks, cs_scale) * blocks.steer_cs \
        * z_cs(blocks)


# ======================================================================
#  Input network
# ======================================================================

def y_core(blocks):
    """Core admittance across rfin and aux (F, 2, 2)."""
    result = np.zeros((blocks.freq.size, 2, 2), dtype=complex)
    result[:, 0, 0] = blocks.y_cg_in
    result[:, 1, 1] = blocks.y_cs_in
    return result


def port_voltages(blocks, injected=None, open_circuit=None):
    """v(rfin), v(aux) with the core on the network.

    V = Znet (I - Ycore V) + Voc, so V = (1 + Znet Ycore)^-1
    (Znet I + Voc), for currents I injected into the two ports.
    """
    size = blocks.freq.size
    drive = np.zeros((size, 2), dtype=complex)
    if injected is not None:
        drive += np.einsum("fij,j->fi", blocks.z_net,
                           np.asarray(injected, dtype=complex))
    if open_circuit is not None:
        drive += open_circuit
    system = np.eye(2)[None, :, :] + blocks.z_net @ y_core(blocks)
    return np.linalg.solve(system, drive[:, :, None])[:, :, 0]


def differential_from_ports(blocks, ports, cs_scale=1.0):
    """vout = ASF,p A_CG v(rfin) - ASF,n A_CS v(aux)."""
    return (blocks.a_sfp * a_cg(blocks) * ports[:, 0]
            - blocks.a_sfn * a_cs(blocks, cs_scale) * ports[:, 1])


def aux_step_up(blocks):
    """Loaded step-up Aaux = v(aux) / v(rfin)."""
    ports = port_voltages(blocks, open_circuit=blocks.e_source)
    return ports[:, 1] / ports[:, 0]


def source_transfer(blocks, cs_scale=1.0):
    """Differential output per volt of source EMF."""
    return differential_from_ports(
        blocks, port_voltages(blocks, open_circuit=blocks.e_source),
        cs_scale)


def input_node_transfer(blocks):
    """v(rfin) per volt of source EMF."""
    return port_voltages(blocks, open_circuit=blocks.e_source)[:, 0]


# ======================================================================
#  Gain and balance
# ======================================================================

def cg_path(blocks):
    """ASF,p A_CG from the input node."""
    return blocks.a_sfp * a_cg(blocks)


def cs_path(blocks, cs_scale=1.0):
    """-ASF,n A_CS Aaux from the input node, positive when balanced."""
    return -blocks.a_sfn * a_cs(blocks, cs_scale) * aux_step_up(blocks)


def differential_gain(blocks, cs_scale=1.0):
    """A = ASF,p A_CG - ASF,n A_CS Aaux, from the input node."""
    return cg_path(blocks) + cs_path(blocks, cs_scale)


def imbalance_db(blocks, cs_scale=1.0):
    """|outp| / |outn| in dB."""
    return 20 * np.log10(np.abs(cg_path(blocks))
                         / np.abs(cs_path(blocks, cs_scale)))


def rfin_impedance(blocks):
    """Z at rfin with the core and the network, per amp injected."""
    return port_voltages(blocks, injected=(1, 0))[:, 0]


def cancel_ratio(blocks, cs_scale=1.0):
    """CS path over the CS path that cancels the CG channel noise.

    A CG channel current i gives i (ZIN A - sigma Z_CG ASF,p) at the
    output, with ZIN the impedance at rfin and A the gain from rfin, so
    it cancels when the CS path is sigma Z_CG ASF,p / ZIN less the CG
    path, corrected for the CG device's output conductance. The ratio is 1 (0 dB) at perfect canceling. With the input
    matched that CS path equals the CG path, and canceling is balance.
    """
    # (1 - r) ZIN A = sigma Z_CG ASF,p with r the CG device's reverse
    # current, so the canceling CS path follows from that
    canceling = (blocks.steer_cg * _outcg_to_output(blocks)
                 / ((1 - blocks.reverse_cg) * rfin_impedance(blocks))
                 - cg_path(blocks))
    return cs_path(blocks, cs_scale) / canceling


# ======================================================================
#  Noise
# ======================================================================

def _power(value):
    return np.abs(value) ** 2


def _outcg_to_output(blocks):
    return z_cg(blocks) * blocks.a_sfp


def _outcs_to_output(blocks):
    return -z_cs(blocks) * blocks.a_sfn


def rfin_to_output(blocks, cs_scale=1.0):
    """Differential output per amp into rfin."""
    return differential_from_ports(
        blocks, port_voltages(blocks, injected=(1, 0)), cs_scale)


def aux_to_output(blocks, cs_scale=1.0):
    """Differential output per amp into aux."""
    return differential_from_ports(
        blocks, port_voltages(blocks, injected=(0, 1)), cs_scale)


def ncg_to_output(blocks, cs_scale=1.0):
    """Output per amp into ncg: the share sigma through the cascodes,
    and the CG device's output conductance into rfin."""
    return (blocks.steer_cg * _outcg_to_output(blocks)
            + blocks.reverse_cg * rfin_to_output(blocks, cs_scale))


def ncs_to_output(blocks, cs_scale=1.0):
    return (blocks.steer_cs * _outcs_to_output(blocks)
            + blocks.reverse_cs * aux_to_output(blocks, cs_scale))


def cg_channel_transfer(blocks, cs_scale=1.0):
    """A CG channel current runs from ncg into rfin. Its two paths
    cancel when the CS gain is right."""
    return rfin_to_output(blocks, cs_scale) - ncg_to_output(blocks, cs_scale)


def cascode_transfer(blocks, path, to_load, cs_scale=1.0):
    """Output per amp of a cascode unit's channel current.

    A load unit takes its current from the output and returns it into
    the cascode source node, whose share sigma reaches the output, so
    (sigma - 1). A dump unit's current comes from the dump rail. With k
    of N units to the load this leaves k(N - k)/N of one unit's noise.
    """
    if path == "cg":
        inner, output = ncg_to_output(blocks, cs_scale), \
            _outcg_to_output(blocks)
    else:
        inner, output = ncs_to_output(blocks, cs_scale), \
            _outcs_to_output(blocks)
    return inner - output if to_load else inner


def source_noise(blocks, cs_scale=1.0):
    """4 k T0 Rs through the source's own transfer."""
    return 4 * BOLTZMANN * T0_K * RS_OHM * _power(
        source_transfer(blocks, cs_scale))


def noise_terms(blocks, cs_scale=1.0):
    """Output noise density of every source of the budget, V^2/Hz."""
    kt4 = 4 * BOLTZMANN * blocks.temp_k
    outcg = _outcg_to_output(blocks)
    outcs = _outcs_to_output(blocks)
    cs_drain = ncs_to_output(blocks, cs_scale)
    cg_channel = cg_channel_transfer(blocks, cs_scale)

    def winding(open_circuit):
        return differential_from_ports(
            blocks, port_voltages(blocks, open_circuit=open_circuit),
            cs_scale)

    aux = aux_to_output(blocks, cs_scale)
    gate_resistors = sum(
        kt4 / resistance * _power(gm * cs_scale * z_gate * cs_drain
                                  + into_aux * aux)
        for (resistance, z_gate, into_aux), gm
        in zip(blocks.gate_resistors, blocks.gm_cs))

    bias = np.zeros(blocks.freq.size)
    for name, resistance, z_line, gm in blocks.bias_lines:
        if name == "vbcg":
            transfer = gm * cg_channel
        elif name == "vbcas":
            transfer = (gm[0] * cascode_transfer(blocks, "cg", True,
                                                 cs_scale)
                        + gm[1] * cascode_transfer(blocks, "cs", True,
                                                   cs_scale))
        else:
            transfer = -gm[0] * blocks.z_op + gm[1] * blocks.z_on
        bias = bias + kt4 / resistance * _power(z_line * transfer)

    return {
        "cg_channel":    blocks.s_cg * _power(cg_channel),
        "cs_channel":    sum(density * cs_scale for density in blocks.s_cs)
                         * _power(ncs_to_output(blocks, cs_scale)),
        "rcg":           kt4 / blocks.r_cg * _power(outcg),
        "rcs":           kt4 / blocks.r_cs * _power(outcs),
        "primary":       kt4 * blocks.r_primary
                         * _power(winding(blocks.e_primary)),
        "secondary":     kt4 * blocks.r_secondary
                         * _power(winding(blocks.e_secondary)),
        "followers":     blocks.s_sfp * _power(blocks.z_op)
                         + blocks.s_sfn * _power(blocks.z_on),
        "sinks":         blocks.s_sinkp * _power(blocks.z_op)
                         + blocks.s_sinkn * _power(blocks.z_on),
        "cascodes":      sum(density * _power(cascode_transfer(
                             blocks, path, to_load, cs_scale))
                             for path, to_load, density
                             in blocks.cascodes),
        "gate_resistor": gate_resistors,
        "bias_lines":    bias,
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
# Signals are two-sided spectra: {(m, n): phasor} at m f1 + n f2, with
# the (-m, -n) entry the conjugate, so a product of two signals is the
# convolution of their spectra. A tone of EMF E is E/2 at +f and -f.

NODES = ("rfin", "aux", "gate", "outcg", "outcs", "outp", "outn")


def _interpolate(blocks, values, frequency):
    values = np.asarray(values)
    return complex(np.interp(frequency, blocks.freq, values.real),
                   np.interp(frequency, blocks.freq, values.imag))


class Linear:
    """The composed small-signal amplifier at one frequency: node
    voltages per volt of EMF and per amp into a node."""

    def __init__(self, blocks, frequency):
        self.frequency = frequency
        self.conjugate = frequency < 0
        at = abs(frequency)

        def value(array):
            return _interpolate(blocks, array, at)

        self.z_net = np.array([[value(blocks.z_net[:, i, j])
                                for j in range(2)] for i in range(2)])
        self.e_source = np.array([value(blocks.e_source[:, i])
                                  for i in range(2)])
        self.y_core = np.diag([value(blocks.y_cg_in),
                               value(blocks.y_cs_in)])
        self.a_cg = value(a_cg(blocks))
        self.a_cs = value(a_cs(blocks))
        gm_total = sum(blocks.gm_cs)
        if gm_total:
            self.a_gate = sum(gm * value(gate) for gm, gate
                              in zip(blocks.gm_cs, blocks.a_gate)) / gm_total
        else:
            self.a_gate = value(blocks.a_gate[0])
        self.a_sfp, self.a_sfn = value(blocks.a_sfp), value(blocks.a_sfn)
        self.z_cg, self.z_cs = value(z_cg(blocks)), value(z_cs(blocks))
        self.z_op, self.z_on = value(blocks.z_op), value(blocks.z_on)

        # A stage current measured at DC behind a cascode reaches the
        # output through the cascode source node as sigma(f) / sigma(0).
        self.steer_cg = value(blocks.steer_cg) / blocks.steer_cg[0]
        self.steer_cs = value(blocks.steer_cs) / blocks.steer_cs[0]

    def _fix(self, voltages):
        if self.conjugate:
            return {node: value.conjugate()
                    for node, value in voltages.items()}
        return voltages

    def _from_ports(self, ports):
        rfin, aux = ports
        outcg, outcs = self.a_cg * rfin, self.a_cs * aux
        return {"rfin": rfin, "aux": aux, "gate": self.a_gate * aux,
                "outcg": outcg, "outcs": outcs,
                "outp": self.a_sfp * outcg, "outn": self.a_sfn * outcs}

    def _ports(self, drive):
        system = np.eye(2) + self.z_net @ self.y_core
        return np.linalg.solve(system, drive)

    def emf(self):
        return self._fix(self._from_ports(self._ports(self.e_source)))

    def inject(self, node):
        zero = dict.fromkeys(NODES, 0j)
        if node == "rfin":
            result = self._from_ports(self._ports(
                self.z_net @ np.array([1.0, 0.0])))
        elif node in ("outcg", "ncg"):
            current = self.steer_cg if node == "ncg" else 1.0
            result = {**zero, "outcg": current * self.z_cg,
                      "outp": current * self.a_sfp * self.z_cg}
        elif node in ("outcs", "ncs"):
            current = self.steer_cs if node == "ncs" else 1.0
            result = {**zero, "outcs": current * self.z_cs,
                      "outn": current * self.a_sfn * self.z_cs}
        elif node == "outp":
            result = {**zero, "outp": self.z_op}
        elif node == "outn":
            result = {**zero, "outn": self.z_on}
        else:
            raise MeasureError(f"no injection at {node}")
        return self._fix(result)


def _convolve(first, second):
    result = {}
    for key_a, a in first.items():
        for key_b, b in second.items():
            key = tuple(p + q for p, q in zip(key_a, key_b))
            result[key] = result.get(key, 0j) + a * b
    return result


def _scale(signal, factor):
    return {key: factor * value for key, value in signal.items()}


def _add(first, second):
    result = dict(first)
    for key, value in second.items():
        result[key] = result.get(key, 0j) + value
    return result


def _control(signals, node):
    """A node's spectrum, or the difference of a pair of nodes."""
    if isinstance(node, tuple):
        high, low = node
        return _add(signals[high], _scale(signals[low], -1))
    return signals[node]


class Volterra:
    """Weakly nonlinear response of the composed amplifier to tones.

    Each stage's polynomial current is injected into its output nodes,
    order by order, through the composed linear model at each mixing
    frequency. A product at DC takes the network at the lowest swept
    frequency, which is the tone spacing.
    """

    def __init__(self, blocks, tones):
        self.blocks = blocks
        self.tones = tones
        self._cache = {}

    def frequency(self, key):
        return sum(count * tone for count, tone in zip(key, self.tones))

    def linear(self, key):
        frequency = self.frequency(key)
        if abs(frequency) < self.blocks.freq[0]:
            frequency = self.blocks.freq[0]
        if frequency not in self._cache:
            self._cache[frequency] = Linear(self.blocks, frequency)
        return self._cache[frequency]

    def first_order(self):
        signals = {node: {} for node in NODES}
        for index in range(len(self.tones)):
            for sign in (1, -1):
                key = tuple(sign if i == index else 0
                            for i in range(len(self.tones)))
                voltages = self.linear(key).emf()
                for node in NODES:
                    signals[node][key] = voltages[node] / 2
        return signals

    def _respond(self, currents):
        """Node voltages from {node: spectrum} of injected currents."""
        signals = {node: {} for node in NODES}
        for injected, spectrum in currents.items():
            for key, current in spectrum.items():
                voltages = self.linear(key).inject(injected)
                for node in NODES:
                    signals[node][key] = signals[node].get(key, 0j) \
                        + voltages[node] * current
        return signals

    def _currents(self, first, second=None):
        """Stage currents of order 2 (second None) or 3."""
        currents = {}
        for stage in self.blocks.stages:
            x1, y1 = (_control(first, node) for node in stage.control)
            if second is None:
                terms = {(2, 0): _convolve(x1, x1),
                         (1, 1): _convolve(x1, y1),
                         (0, 2): _convolve(y1, y1)}
            else:
                x2, y2 = (_control(second, node) for node in stage.control)
                xx, yy = _convolve(x1, x1), _convolve(y1, y1)
                terms = {(3, 0): _convolve(xx, x1),
                         (2, 1): _convolve(xx, y1),
                         (1, 2): _convolve(x1, yy),
                         (0, 3): _convolve(yy, y1),
                         (2, 0): _scale(_convolve(x1, x2), 2),
                         (1, 1): _add(_convolve(x1, y2), _convolve(x2, y1)),
                         (0, 2): _scale(_convolve(y1, y2), 2)}
            for node, coefficients in stage.outputs:
                spectrum = {}
                for power, product in terms.items():
                    spectrum = _add(spectrum, _scale(
                        product, coefficients.get(power, 0.0)))

                # a charge's current is j w q
                if stage.charge:
                    spectrum = {key: 2j * math.pi * self.frequency(key)
                                * value for key, value in spectrum.items()}
                currents[node] = _add(currents.get(node, {}), spectrum)
        return currents

    def orders(self):
        first = self.first_order()
        second = self._respond(self._currents(first))
        third = self._respond(self._currents(first, second))
        return first, second, third


def output(signals, key):
    return signals["outp"].get(key, 0j) - signals["outn"].get(key, 0j)


def available_dbm(emf):
    """Available power of a tone of EMF amplitude emf from Rs."""
    return 10 * math.log10(emf ** 2 / (8 * RS_OHM) / 1e-3)


def intercepts(blocks, tone=TONE_HZ, spacing=SPACING):
    """IIP3 and the differential IIP2 at the difference and the sum,
    in dBm of available power per tone.

    Per volt of EMF in each tone, the fundamental's amplitude is |H1|
    and a product's is 2|V|, so the EMF at an intercept is |H1|/(2|V3|)
    squared-rooted for the third order and |H1|/(2|V2|) for the second.
    """
    volterra = Volterra(blocks, (tone, tone + spacing))
    first, second, third = volterra.orders()
    fundamental = 2 * abs(output(first, (1, 0)))
    third_order = abs(output(third, (2, -1)))
    if third_order == 0:
        raise MeasureError("the third-order product is zero")
    result = {"iip3_dbm": available_dbm(
        math.sqrt(fundamental / (2 * third_order)))}
    for name, key in (("iip2_diff_dbm", (1, -1)), ("iip2_sum_dbm", (1, 1))):
        product = abs(output(second, key))
        if product == 0:
            raise MeasureError(f"the second-order product {key} is zero")
        result[name] = available_dbm(fundamental / (2 * product))
    return result


def compression_dbm(blocks, tone=TONE_HZ):
    """Input 1 dB compression point that the third order predicts.

    One tone of EMF E gives H1 E + 2 V3 E^3 at its own frequency, so the
    gain falls by |1 + c E^2| with c = 2 V3 / H1. Returns None when the
    third order expands the gain instead.
    """
    first, _, third = Volterra(blocks, (tone,)).orders()
    c = 2 * output(third, (1,)) / (2 * output(first, (1,)))
    ratio = 10 ** (-1 / 20)
    magnitude = abs(c) ** 2
    discriminant = c.real ** 2 - magnitude * (1 - ratio ** 2)
    if magnitude == 0 or c.real >= 0 or discriminant < 0:
        return None
    square = (-c.real - math.sqrt(discriminant)) / magnitude
    return available_dbm(math.sqrt(square))


# ======================================================================
#  Netlist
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


# Cascode gate lines: always on, switched into the load, dumped
CASCODE_LINES = ("vbcas", "vbsw", "vbdump")


def find_groups(devices):
    """The amplifier's device groups and its inner nets, by their nets.

    The always-on cascode unit names each stage's cascode source node.
    Every unit on that node is a cascode of one of the three lines,
    with its drain on the output or on the dump rail. The CS device
    may be split into groups with gates of their own.
    """
    def group(name, found):
        if not found:
            raise MeasureError(f"no devices found for the {name}")
        return Group(name, found)

    standard = [device for device in devices if not _is_lvt(device.cell)]
    groups = {"cg": group("CG device", netlist.find_cg_devices(
        standard, "vbcg", "rfin"))}
    nets = {}
    for path, output in (("cg", "outcg"), ("cs", "outcs")):
        always_on = group(f"{path.upper()} cascode",
                          _with_nets(standard, "vbcas", output))
        source = _one_net(always_on.devices,
                          lambda d, o=output: _other_diffusion(d, o),
                          f"{path.upper()} cascode source")
        nets[f"{path}_drain"] = source
        for line in CASCODE_LINES:
            found = [device for device in _with_nets(standard, line, source)
                     if _other_diffusion(device, source) != "vss"]
            if not found:
                continue
            drains = {_other_diffusion(device, source) for device in found}
            if len(drains) != 1:
                raise MeasureError(f"{path.upper()} cascodes on {line} "
                                   f"reach {sorted(drains)}")
            groups[f"{path}_{line}"] = Group(f"{path} {line}", found)
            nets[f"{path}_{line}_drain"] = drains.pop()

    cs = [device for device in _with_nets(standard, None, nets["cs_drain"])
          if _other_diffusion(device, nets["cs_drain"]) == "vss"
          and device.nets[1] not in CASCODE_LINES]
    if not cs:
        raise MeasureError("no devices found for the CS device")
    gates = sorted({device.nets[1] for device in cs})
    for index, gate in enumerate(gates):
        groups[f"cs{index}"] = Group(f"CS device on {gate}",
                                     [d for d in cs if d.nets[1] == gate])
    nets["cs_gates"] = gates

    lvt = [device for device in devices if _is_lvt(device.cell)]
    groups.update({
        "sfp": group("outp follower", _with_nets(lvt, "outcg", "outp",
                                                 kind=_is_lvt)),
        "sfn": group("outn follower", _with_nets(lvt, "outcs", "outn",
                                                 kind=_is_lvt)),
        "sinkp": group("outp sink", _with_nets(standard, "vbsf", "outp")),
        "sinkn": group("outn sink", _with_nets(standard, "vbsf", "outn")),
    })
    return groups, nets


def _is_resistor(cell):
    return "__res_" in cell.lower()


def find_gate_resistor(devices, gate):
    """The one kit resistor that feeds a CS gate its bias."""
    found = [device for device in devices if _is_resistor(device.cell)
             and gate in device.nets[:2]]
    if len(found) != 1:
        raise MeasureError(f"expected one resistor on the CS gate {gate}, "
                           f"found {len(found)}")
    return found[0]


BIAS_LINES = ("vbcg", "vbcas", "vbsf")


def find_bias_filters(devices):
    """Each RC filter's resistor, from the mirror's nb line to the
    filtered vb line."""
    filters = {}
    for line in BIAS_LINES:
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
    return net if net in ("0", "rfin", "aux", "outp", "outn") \
        else f"{DUT}.{net}"


def _resistor_parts(device):
    """ngspice names of the kit resistor's head and body elements."""
    path = f"{DUT}.{device.path.lower()}"
    if device.cell.lower() not in ("sky130_fd_pr__res_high_po",
                                   "sky130_fd_pr__res_generic_po"):
        path += ".x0"
    return [f"@r.{path}.rhead[resistance]", f"@r.{path}.rbody[resistance]"]


def _mosfet(device, quantity):
    return f"@m.{DUT}.{device.path.lower()}.m{device.cell.lower()}" \
           f"[{quantity}]"


# ======================================================================
#  Decks
# ======================================================================

INPUT_NETWORK = ("xcouple", "xpadin", "xpadaux", "xat")


# The kit's p-well diode model returns a reverse current that steps by
# microamps from one DC point to the next, so the stage sweeps leave
# the p-well junctions out. They carry no DC current of account.
PWELL_JUNCTIONS = ("xwellp", "xwelln")


def core_alone_lines(environ=None, leave_out=()):
    """The bench harness without its input network."""
    left_out = set(INPUT_NETWORK) | set(leave_out)
    return [line for line in spice.harness_lines(environ=environ)
            if line.split()[:1] and line.split()[0].lower()
            not in left_out]


def _ac_runs(name, saved):
    """The same measurement at the tone spacing and over the band."""
    return [f"ac {LOW}", f"wrdata {name}_low.txt {saved}",
            f"ac {SWEEP}", f"wrdata {name}.txt {saved}"]


def amplifier_deck(header, cells, groups, nets, resistors):
    """The whole amplifier in its bench: operating point, the figures
    that the model is cross-checked with, and its .noise."""
    lines = ["Prance model: the whole amplifier",
             f".include {header}", f".include {cells}"]
    lines += spice.harness_lines()
    lines += ["vsupply vext 0 dc {vdd}",
              "vsrc    emf  0 dc 0 ac 1",
              "xsrc    emf  ant source50",
              "iwhole_rfin 0 rfin dc 0 ac 0",
              f"iwhole_ncg 0 {_node(nets['cg_drain'])} dc 0 ac 0",
              ".control", "set wr_singlescale", "set wr_vecnames", "op"]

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
               ("v_vdd", "v(vdd)")]
    for net in ["rfin", "aux", "outcg", "outcs", "outp", "outn"] \
            + nets["cs_gates"]:
        echoes.append((f"v_{_name(net)}", f"v({_node(net)})"))
    for name, expression in echoes:
        lines.append(f"let {name} = {expression}")
        lines.append(f'echo "{name} = $&{name}"')

    lines += [f"ac {SWEEP}",
              f"wrdata whole.txt v(rfin) v(aux) v(outp) v(outn)",
              "alter @vsrc[acmag] = 0"]
    for name in ("rfin", "ncg"):
        lines += [f"alter @iwhole_{name}[acmag] = 1", f"ac {SWEEP}",
                  f"wrdata whole_{name}.txt v(rfin) v(outp) v(outn)",
                  f"alter @iwhole_{name}[acmag] = 0"]
    lines += ["alter @vsrc[acmag] = 1",
              "noise v(outp,outn) vsrc lin 1 2.4g 2.4g 1",
              "setplot noise1", "wrdata transistor_noise.txt all",
              ".endc", ".end"]
    return lines, [name for name, _ in echoes]


def _name(net):
    return net.replace(".", "_")


def injection_points(nets):
    """(name, node) of every current injected into the core alone."""
    points = [("outcg", "outcg"), ("outcs", "outcs"),
              ("ncg", nets["cg_drain"]), ("ncs", nets["cs_drain"]),
              ("outp", "outp"), ("outn", "outn")]
    points += [(f"gate{index}", gate)
               for index, gate in enumerate(nets["cs_gates"])]
    points += [(line, line) for line in BIAS_LINES]
    return points


def blocks_deck(header, cells, nets, op):
    """The core alone, rfin and aux held by ideal sources at their
    operating points: each stage's gain, input admittance, output
    impedance and steering."""
    lines = ["Prance model: the core alone, stage by stage",
             f".include {header}", f".include {cells}"]
    lines += core_alone_lines()
    lines += ["vsupply vext 0 dc {vdd}",
              f"vrfin rfin 0 dc {op['v_rfin']!r} ac 0",
              f"vaux  aux  0 dc {op['v_aux']!r} ac 0"]
    points = injection_points(nets)
    for name, node in points:
        lines.append(f"iinj_{name} 0 {_node(node)} dc 0 ac 0")
    gates = " ".join(f"v({_node(gate)})" for gate in nets["cs_gates"])
    outputs = (f"v({_node('outcg')}) v({_node('outcs')}) v(outp) "
               f"v(outn)")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "alter @vrfin[acmag] = 1"]
    lines += _ac_runs("drive_rfin", f"i(vrfin) {outputs}")
    lines += ["alter @vrfin[acmag] = 0", "alter @vaux[acmag] = 1"]
    lines += _ac_runs("drive_aux", f"i(vaux) {gates} {outputs}")
    lines += ["alter @vaux[acmag] = 0"]
    for name, node in points:
        probe = "" if node in ("outcg", "outcs", "outp", "outn") \
            else f" v({_node(node)})"
        lines += [f"alter @iinj_{name}[acmag] = 1"]
        lines += _ac_runs(f"inject_{name}",
                          f"{outputs}{probe} i(vrfin) i(vaux)")
        lines += [f"alter @iinj_{name}[acmag] = 0"]
    for side in ("p", "n"):
        lines += [f"alter @v.xmix{side}.vload[acmag] = 1"]
        lines += _ac_runs(f"load_{side}", outputs)
        lines += [f"alter @v.xmix{side}.vload[acmag] = 0"]
    lines += [".endc", ".end"]
    return lines


def network_deck():
    """The input network alone, a two-port across rfin and aux."""
    lines = ["Prance model: the input network alone"]
    lines += [line for line in spice.harness_lines()
              if line.lower().startswith(".include")
              or line.split()[:1] in (["xcouple"], ["xpadin"],
                                      ["xpadaux"], ["xat"])]
    lines += ["vsrc emf 0 dc 0 ac 0",
              "xsrc emf ant source50",
              "irfin 0 rfin dc 0 ac 0",
              "iaux  0 aux  dc 0 ac 0",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    for name, source in (("source", "vsrc"), ("rfin", "irfin"),
                         ("aux", "iaux"), ("primary", "v.xat.vprobe"),
                         ("secondary", "v.xat.vwinding")):
        lines += [f"alter @{source}[acmag] = 1"]
        lines += _ac_runs(f"network_{name}", "v(rfin) v(aux)")
        lines += [f"alter @{source}[acmag] = 0"]
    lines += [".endc", ".end"]
    return lines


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
    current density."""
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
        for suffix, sweep in (("_low", LOW), ("", SWEEP)):
            lines += [f"noise v(out_{key}) vg_{key} {sweep}",
                      "setplot noise1",
                      f"wrdata device_noise_{key}{suffix}.txt "
                      f"onoise_spectrum",
                      "destroy all"]
    lines += [".endc", ".end"]
    return lines


# Each stage's DC sweep: the sources that hold its nodes, its x and y
# sources, and each output node's current as signed source currents.
# A follower's input is held from its output by a source of its own,
# so that x is its vgs and the sweep follows the follower's own path.
STAGE_SWEEPS = {
    "cg": {
        "hold":    [("vfoutcg", "outcg", "0")],
        "x":       ("vrfin", "rfin"),
        "y":       ("vfoutcg", "outcg"),
        "outputs": [("rfin", [(1, "vrfin")]), ("ncg", [(1, "vfoutcg")])],
    },
    "cs": {
        "hold":    [("vfoutcs", "outcs", "0")],
        "x":       ("vfgate", "gate"),
        "y":       ("vfoutcs", "outcs"),
        "outputs": [("ncs", [(1, "vfoutcs")])],
    },
    "sfp": {
        "hold":    [("vfoutp", "outp", "0"), ("vfvgsp", "outcg", "outp")],
        "x":       ("vfvgsp", ("outcg", "outp")),
        "y":       ("vfoutp", "outp"),
        "outputs": [("outp", [(1, "vfoutp"), (-1, "vfvgsp")])],
    },
    "sfn": {
        "hold":    [("vfoutn", "outn", "0"), ("vfvgsn", "outcs", "outn")],
        "x":       ("vfvgsn", ("outcs", "outn")),
        "y":       ("vfoutn", "outn"),
        "outputs": [("outn", [(1, "vfoutn"), (-1, "vfvgsn")])],
    },
}


def stage_centres(op):
    """Operating point of every source that the stage decks hold."""
    return {"vrfin": op["v_rfin"], "vfgate": 0.0,
            "vfoutcg": op["v_outcg"], "vfoutcs": op["v_outcs"],
            "vfoutp": op["v_outp"], "vfoutn": op["v_outn"],
            "vfvgsp": op["v_outcg"] - op["v_outp"],
            "vfvgsn": op["v_outcs"] - op["v_outn"]}


def stage_deck(header, cells, nets, op, stage):
    """The core alone with one stage's input and output held, its
    current swept against both. The CS gates share one offset source,
    vfgate, so that every gate group moves together."""
    sweep = STAGE_SWEEPS[stage]
    centres = stage_centres(op)
    lines = [f"Prance model: {stage} stage current against its voltages",
             f".include {header}", f".include {cells}",
             ".options reltol=1e-7 abstol=1e-15 vntol=1e-10"]
    lines += core_alone_lines(leave_out=PWELL_JUNCTIONS)
    lines += ["vsupply vext 0 dc {vdd}",
              f"vrfin rfin 0 dc {op['v_rfin']!r}",
              f"vaux  aux  0 dc {op['v_aux']!r}"]
    for source, plus, minus in sweep["hold"]:
        lines.append(f"{source} {_node(plus)} {_node(minus)} "
                     f"dc {centres[source]!r}")
    if stage == "cs":
        lines.append("vfgate gate_offset 0 dc 0")
        for index, gate in enumerate(nets["cs_gates"]):
            lines.append(f"vfgate{index} {_node(gate)} gate_offset "
                         f"dc {op['v_' + _name(gate)]!r}")

    x_source, y_source = sweep["x"][0], sweep["y"][0]
    x_half, y_half = STAGE_RANGES[stage]
    x0, y0 = centres[x_source], centres[y_source]
    saved = " ".join(sorted({f"i({source})" for _, terms in sweep["outputs"]
                             for _, source in terms}))
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for step, y in enumerate(sweep_values(y0, y_half)):
        lines += [f"alter {y_source} dc = {y!r}",
                  f"dc {x_source} {x0 - x_half!r} {x0 + x_half!r} "
                  f"{2 * x_half / (SWEEP_POINTS - 1)!r}",
                  f"wrdata stage_{stage}_{step}.txt {saved}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return lines


# Nodes whose capacitance is taken against their DC voltage, and the
# half range of that sweep. At outp and outn the admittance moves with
# the follower's own current, which its stage polynomial carries, so
# those nodes are not taken again here.
CHARGE_NODES = {"outcg": 0.1, "outcs": 0.1}
CHARGE_POINTS = 9


def charge_deck(header, cells, op, node):
    """The core alone with one node held by a source, its capacitance
    at the tone read at each DC voltage of a sweep."""
    lines = [f"Prance model: capacitance at {node} against its voltage",
             f".include {header}", f".include {cells}"]
    lines += core_alone_lines()
    centre = op[f"v_{node}"]
    lines += ["vsupply vext 0 dc {vdd}",
              f"vrfin rfin 0 dc {op['v_rfin']!r}",
              f"vaux  aux  0 dc {op['v_aux']!r}",
              f"vfcharge {_node(node)} 0 dc {centre!r} ac 1",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    half = CHARGE_NODES[node]
    for step in range(CHARGE_POINTS):
        voltage = centre - half + 2 * half * step / (CHARGE_POINTS - 1)
        lines += [f"alter vfcharge dc = {voltage!r}",
                  f"ac lin 1 {TONE_HZ:g} {TONE_HZ:g}",
                  f"wrdata charge_{node}_{step}.txt i(vfcharge)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return lines


def read_charge(folder, node, op):
    """A node's charge polynomial from its capacitance against its
    voltage: C = C0 + k1 v + k2 v^2 gives q2 = k1/2 and q3 = k2/3."""
    half = CHARGE_NODES[node]
    voltages, capacitances = [], []
    for step in range(CHARGE_POINTS):
        data = read_wrdata(os.path.join(folder,
                                        f"charge_{node}_{step}.txt"),
                           scale="frequency")
        if data.scale.size != 1:
            raise MeasureError(f"{data.path}: expected one frequency")
        admittance = -data.complex("i(vfcharge)")[0]
        voltages.append(-half + 2 * half * step / (CHARGE_POINTS - 1))
        capacitances.append(admittance.imag / (2 * math.pi * TONE_HZ))
    k2, k1, _ = np.polyfit(voltages, capacitances, 2)
    return Stage(f"{node} charge", (node, node),
                 [(node, {(2, 0): k1 / 2, (3, 0): k2 / 3})], charge=True)


def sweep_values(centre, half):
    """The points of one sweep axis."""
    return [centre - half + 2 * half * step / (SWEEP_POINTS - 1)
            for step in range(SWEEP_POINTS)]


# ======================================================================
#  Reading the runs
# ======================================================================

def _sweep_pair(folder, name):
    """The measurement at the tone spacing and over the band, joined."""
    low = read_wrdata(os.path.join(folder, f"{name}_low.txt"),
                      scale="frequency")
    band = read_wrdata(os.path.join(folder, f"{name}.txt"),
                       scale="frequency")
    return low, band


class Joined:
    """Vectors of a measurement at the spacing and over the band."""

    def __init__(self, folder, name, freq=None):
        self.low, self.band = _sweep_pair(folder, name)
        self.freq = np.concatenate([self.low.scale, self.band.scale])
        if freq is not None and (self.freq.shape != freq.shape or not
                                 np.allclose(self.freq, freq, rtol=1e-9,
                                             atol=0)):
            raise MeasureError(f"{self.band.path}: frequencies differ from "
                               f"the other block runs")

    def complex(self, name):
        return np.concatenate([self.low.complex(name),
                               self.band.complex(name)])

    def real(self, name):
        return np.concatenate([self.low.real(name), self.band.real(name)])


def _ratio(numerator, denominator, what):
    if np.any(denominator == 0):
        raise MeasureError(f"{what}: division by zero")
    return numerator / denominator


def smooth_points(x, current, degree=4):
    """Mask of the points of one swept line that lie on its curve.

    A few DC points of the extracted core sit microamps off the line,
    the same in op as in dc, where a device model steps. Each pass
    drops the point that lies farthest off a fit of the others, while
    that is more than OUTLIER_FACTOR times their own scatter.
    """
    kept = np.ones(current.size, dtype=bool)
    for _ in range(OUTLIER_PASSES):
        worst, ratio = None, 0.0
        for index in np.flatnonzero(kept):
            others = kept.copy()
            others[index] = False
            coefficients = np.polyfit(x[others], current[others], degree)
            residual = np.abs(current - np.polyval(coefficients, x))
            floor = max(float(np.median(residual[others])), 1e-15)
            if residual[index] / floor > ratio:
                worst, ratio = index, residual[index] / floor
        if ratio <= OUTLIER_FACTOR:
            break
        kept[worst] = False
    else:
        raise MeasureError("a stage sweep line has too many points off "
                           "its curve")

    # what is kept must be smooth to a small part of the line's span
    coefficients = np.polyfit(x[kept], current[kept], degree)
    residual = np.abs(current - np.polyval(coefficients, x))[kept]
    if np.max(residual) > SMOOTH_LIMIT * max(np.ptp(current), 1e-15):
        raise MeasureError("a stage sweep line has too many points off its "
                           "curve")
    return kept


def fit_stage(x, y, current, x0, y0, degree=FIT_DEGREE, kept=None):
    """Coefficients g_mn of current(x, y) about (x0, y0), m + n <= 3,
    from a least-squares polynomial of the given total degree."""
    x = np.asarray(x, dtype=float) - x0
    y = np.asarray(y, dtype=float) - y0
    current = np.asarray(current, dtype=float)
    powers = [(m, n) for m in range(degree + 1)
              for n in range(degree + 1 - m)]
    if x.size < 2 * len(powers) or not np.all(np.isfinite(current)):
        raise MeasureError("a stage sweep has too few or bad points")
    x_scale = np.max(np.abs(x)) or 1.0
    y_scale = np.max(np.abs(y)) or 1.0
    matrix = np.column_stack([(x / x_scale) ** m * (y / y_scale) ** n
                              for m, n in powers])
    if kept is None:
        kept = np.ones(current.size, dtype=bool)
    solution, *_ = np.linalg.lstsq(matrix[kept], current[kept],
                                   rcond=None)
    return {(m, n): float(value / x_scale ** m / y_scale ** n)
            for (m, n), value in zip(powers, solution)
            if 2 <= m + n <= 3}


def read_stage(folder, stage, centres):
    """A stage's polynomial from its DC sweeps, one file for each
    y value."""
    sweep = STAGE_SWEEPS[stage]
    x_source, y_source = sweep["x"][0], sweep["y"][0]
    x_half, y_half = STAGE_RANGES[stage]
    x_all, y_all, columns = [], [], {}
    for step, y in enumerate(sweep_values(centres[y_source], y_half)):
        data = read_wrdata(os.path.join(folder,
                                        f"stage_{stage}_{step}.txt"),
                           scale="v-sweep")
        if data.scale.size != SWEEP_POINTS or \
                np.ptp(data.scale) < x_half:
            raise MeasureError(f"{data.path}: {data.scale.size} points, "
                               f"expected {SWEEP_POINTS} over "
                               f"{2 * x_half:g} V")
        x_all.append(data.scale)
        y_all.append(np.full(data.scale.size, y))
        for _, terms in sweep["outputs"]:
            for _, source in terms:
                columns.setdefault(source, []).append(
                    data.real(f"i({source})"))
    x, y = np.concatenate(x_all), np.concatenate(y_all)
    outputs = []
    for node, terms in sweep["outputs"]:
        lines = [sum(sign * columns[source][step] for sign, source in terms)
                 for step in range(SWEEP_POINTS)]
        kept = np.concatenate([smooth_points(x_all[step] - x_all[step][0],
                                             lines[step])
                               for step in range(SWEEP_POINTS)])
        outputs.append((node, fit_stage(x, y, np.concatenate(lines),
                                        centres[x_source],
                                        centres[y_source], kept=kept)))
    return Stage(stage, (sweep["x"][1], sweep["y"][1]), outputs)


def read_blocks(folder, op, groups, nets, temp_k):
    """Block parameters from the files that the decks wrote."""
    rfin_drive = Joined(folder, "drive_rfin")
    freq = rfin_drive.freq
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("the block frequencies do not increase")
    aux_drive = Joined(folder, "drive_aux", freq)
    outcg, outcs = _node("outcg"), _node("outcs")

    def injected(name):
        return Joined(folder, f"inject_{name}", freq)

    def probe(data, node):
        return data.complex(f"v({_node(node)})")

    # CG stage
    z_outcg = injected("outcg").complex(f"v({outcg})")
    z_outcs = injected("outcs").complex(f"v({outcs})")
    index = index_at(freq, TONE_HZ, 1e6)
    omega = 2 * math.pi * freq[index]
    r_cg = (op["v_vdd"] - op["v_outcg"]) / load_current(op, groups, "cg")
    r_cs = (op["v_vdd"] - op["v_outcs"]) / load_current(op, groups, "cs")
    y_outcg, y_outcs = 1 / z_outcg[index], 1 / z_outcs[index]

    # CS gates
    gm_cs, a_gate, s_cs, gate_resistors = [], [], [], []
    for number, gate in enumerate(nets["cs_gates"]):
        key = f"cs{number}"
        gm_cs.append(op[f"{key}_gm"] * groups[key].scale)
        a_gate.append(aux_drive.complex(f"v({_node(gate)})"))
        s_cs.append(density(folder, groups, key, freq))
        gate_injection = injected(f"gate{number}")
        gate_resistors.append((op[f"r_gate{number}"],
                               probe(gate_injection, gate),
                               gate_injection.complex("i(vaux)")))

    # cascodes of each line
    cascodes = []
    for key in groups:
        for path in ("cg", "cs"):
            for line in CASCODE_LINES:
                if key == f"{path}_{line}":
                    to_load = nets[f"{key}_drain"] == (
                        "outcg" if path == "cg" else "outcs")
                    cascodes.append((path, to_load,
                                     density(folder, groups, key, freq)))

    def line_gm(key):
        return op[f"{key}_gm"] * groups[key].scale \
            if key in groups else 0.0

    bias_lines = [
        ("vbcg", op["r_vbcg"], probe(injected("vbcg"), "vbcg"),
         op["cg_gm"] * groups["cg"].scale),
        ("vbcas", op["r_vbcas"], probe(injected("vbcas"), "vbcas"),
         (line_gm("cg_vbcas"), line_gm("cs_vbcas"))),
        ("vbsf", op["r_vbsf"], probe(injected("vbsf"), "vbsf"),
         (line_gm("sinkp"), line_gm("sinkn"))),
    ]

    # input network
    network = {name: Joined(folder, f"network_{name}", freq)
               for name in ("source", "rfin", "aux", "primary",
                            "secondary")}

    def ports(name):
        data = network[name]
        return np.stack([data.complex("v(rfin)"), data.complex("v(aux)")],
                        axis=1)

    z_net = np.stack([ports("rfin"), ports("aux")], axis=2)

    ncg_injection, ncs_injection = injected("ncg"), injected("ncs")
    ncg = ncg_injection.complex(f"v({outcg})")
    steer_cg = _ratio(ncg, z_outcg, "CG steering")
    ncs = ncs_injection.complex(f"v({outcs})")
    outcg_drive = rfin_drive.complex(f"v({outcg})")
    outcs_drive = aux_drive.complex(f"v({outcs})")
    blocks = Blocks(
        freq=freq, temp_k=temp_k,
        z_net=z_net, e_source=ports("source"),
        e_primary=ports("primary"), e_secondary=ports("secondary"),
        r_primary=op["r_primary"], r_secondary=op["r_secondary"],
        gm_cg=(op["cg_gm"] + op["cg_gmbs"]) * groups["cg"].scale,
        gm_cg_stage=_ratio(outcg_drive, steer_cg * z_outcg, "CG stage"),
        gm_cg_gate=op["cg_gm"] * groups["cg"].scale,
        y_cg_in=-rfin_drive.complex("i(vrfin)"),
        r_cg=r_cg, g_cg_out=y_outcg.real - 1 / r_cg,
        c_cg=y_outcg.imag / omega,
        steer_cg=steer_cg,
        reverse_cg=ncg_injection.complex("i(vrfin)"),
        gm_cs=gm_cs, a_gate=a_gate,
        y_cs_in=-aux_drive.complex("i(vaux)"),
        r_cs=r_cs, g_cs_out=y_outcs.real - 1 / r_cs,
        c_cs=y_outcs.imag / omega,
        steer_cs=_ratio(ncs, z_outcs, "CS steering"),
        reverse_cs=ncs_injection.complex("i(vaux)"),
        a_sfp=_ratio(rfin_drive.complex("v(outp)"), outcg_drive,
                     "outp follower"),
        a_sfn=_ratio(aux_drive.complex("v(outn)"), outcs_drive,
                     "outn follower"),
        z_op=injected("outp").complex("v(outp)"),
        z_on=injected("outn").complex("v(outn)"),
        r_load=op["r_load"],
        t_loadp=Joined(folder, "load_p", freq).complex("v(outp)"),
        t_loadn=Joined(folder, "load_n", freq).complex("v(outn)"),
        s_cg=density(folder, groups, "cg", freq), s_cs=s_cs,
        s_sfp=density(folder, groups, "sfp", freq),
        s_sfn=density(folder, groups, "sfn", freq),
        s_sinkp=density(folder, groups, "sinkp", freq),
        s_sinkn=density(folder, groups, "sinkn", freq),
        cascodes=cascodes, gate_resistors=gate_resistors,
        bias_lines=bias_lines,
        stages=[read_stage(folder, stage, stage_centres(op))
                for stage in STAGE_SWEEPS]
        + [read_charge(folder, node, op) for node in CHARGE_NODES])
    check_blocks(blocks)
    return blocks


def load_current(op, groups, path):
    """DC current of the cascodes whose drains are on the load."""
    total = sum(abs(op[f"{path}_{line}_id"]) * groups[f"{path}_{line}"].scale
                for line in ("vbcas", "vbsw")
                if f"{path}_{line}" in groups)
    if total <= 0:
        raise MeasureError(f"no DC current in the {path.upper()} load")
    return total


def density(folder, groups, key, freq):
    """A group's drain noise current density, A^2/Hz, over freq."""
    data = Joined(folder, f"device_noise_{key}", freq)
    return data.real("onoise_spectrum") ** 2 * groups[key].scale


def transistor_noise_figure(folder, temp_k):
    """The whole amplifier's .noise at the tone, source at 290 K."""
    data = read_wrdata(os.path.join(folder, "transistor_noise.txt"),
                       scale="frequency")
    index = index_at(data.scale, TONE_HZ, 1e6)
    total = data.real("onoise_spectrum")[index:index + 1]
    source = data.real("onoise_r.xsrc.rsource")[index:index + 1]
    return float(noise.noise_figure_db(total, source, temp_k)[0])


def whole_amplifier(folder):
    """Gain from the input node and Aaux of the whole amplifier at the
    tone, for the cross-check."""
    data = read_wrdata(os.path.join(folder, "whole.txt"), scale="frequency")
    index = index_at(data.scale, TONE_HZ, 1e6)
    rfin = data.complex("v(rfin)")[index]
    if rfin == 0:
        raise MeasureError("whole.txt: v(rfin) is zero")
    gain = (data.complex("v(outp)")[index]
            - data.complex("v(outn)")[index]) / rfin
    # A CG channel current enters rfin and leaves ncg. The CS path that
    # nulls it scales the present one by s, so the ratio is 1/s.
    cg_path = data.complex("v(outp)")[index] / rfin
    path = gain - cg_path
    differential = {}
    for name in ("rfin", "ncg"):
        injected = read_wrdata(os.path.join(folder, f"whole_{name}.txt"),
                               scale="frequency")
        differential[name] = (injected.complex("v(outp)")[index]
                              - injected.complex("v(outn)")[index])
        if name == "rfin":
            z_rfin = injected.complex("v(rfin)")[index]
    null = (differential["ncg"] / z_rfin - cg_path) / path
    return {"gain_db": 20 * math.log10(abs(gain)),
            "aux_gain": abs(data.complex("v(aux)")[index] / rfin),
            "cancel_ratio_db": -20 * math.log10(abs(null))}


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
    spice.run_deck(folder, "model_blocks.sp",
                   blocks_deck(header, cells, nets, op))
    spice.run_deck(folder, "model_network.sp", network_deck())
    spice.run_deck(folder, "model_devices.sp",
                   device_deck(header, groups, op))
    for stage in STAGE_SWEEPS:
        spice.run_deck(folder, f"model_stage_{stage}.sp",
                       stage_deck(header, cells, nets, op, stage))
    for node in CHARGE_NODES:
        spice.run_deck(folder, f"model_charge_{node}.sp",
                       charge_deck(header, cells, op, node))
    blocks = read_blocks(folder, op, groups, nets, temp_k)
    return blocks, transistor_noise_figure(folder, temp_k), \
        whole_amplifier(folder)


def figures(blocks, nf_transistor_db, whole):
    index = index_at(blocks.freq, TONE_HZ, 1e6)
    nf_db = float(noise_figure_db(blocks)[index])
    cancel_db = float(20 * np.log10(np.abs(cancel_ratio(blocks)[index])))
    gain_db = float(20 * np.log10(np.abs(differential_gain(blocks)[index])))
    aux_gain = float(np.abs(aux_step_up(blocks)[index]))
    result = [
        ("nf_db", nf_db),
        ("nf_transistor_db", nf_transistor_db),
        ("nf_error_db", abs(nf_db - nf_transistor_db)),
        ("gain_db", gain_db),
        ("imbalance_db", float(abs(imbalance_db(blocks)[index]))),
        ("cancel_ratio_db", cancel_db),
        ("cancel_error_db", abs(cancel_db)),
        ("aux_gain", aux_gain),
    ]
    result += list(intercepts(blocks).items())
    compression = compression_dbm(blocks)
    if compression is None:
        result.append(("p1db_expands", 1.0))
    else:
        result.append(("p1db_dbm", compression))

    # block parameters
    result += [
        ("gm_cg_ms", 1e3 * blocks.gm_cg),
        ("gm_cg_stage_ms", 1e3 * float(abs(blocks.gm_cg_stage[index]))),
        ("r_cg_ohm", blocks.r_cg),
        ("c_cg_ff", 1e15 * blocks.c_cg),
        ("g_cg_out_us", 1e6 * blocks.g_cg_out),
        ("gm_cs_ms", 1e3 * sum(blocks.gm_cs)),
        ("r_cs_ohm", blocks.r_cs),
        ("c_cs_ff", 1e15 * blocks.c_cs),
        ("g_cs_out_us", 1e6 * blocks.g_cs_out),
        ("steer_cg", float(abs(blocks.steer_cg[index]))),
        ("steer_cs", float(abs(blocks.steer_cs[index]))),
        ("asf_p", float(abs(blocks.a_sfp[index]))),
        ("asf_n", float(abs(blocks.a_sfn[index]))),
        ("tau_cg_ps", 1e12 * blocks.c_cg / (1 / blocks.r_cg
                                            + blocks.g_cg_out)),
        ("tau_cs_ps", 1e12 * blocks.c_cs / (1 / blocks.r_cs
                                            + blocks.g_cs_out)),
    ]

    # whole amplifier beside the model
    result += [("whole_gain_db", whole["gain_db"]),
               ("whole_aux_gain", whole["aux_gain"]),
               ("whole_cancel_ratio_db", whole["cancel_ratio_db"]),
               ("gain_error_db", gain_db - whole["gain_db"])]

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
    """The model's noise figure over the band; the first point, at the
    tone spacing, is left out."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "nf_db"])
        for frequency, value in zip(blocks.freq[1:],
                                    noise_figure_db(blocks)[1:]):
            writer.writerow([repr(float(frequency)), repr(float(value))])


def main():
    try:
        blocks, nf_transistor_db, whole = simulate(os.environ)
        lines = figures(blocks, nf_transistor_db, whole)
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
