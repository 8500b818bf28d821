# ----------------------------------------------------------------------
# netlist.py  --  SPICE netlist reader, flattener and CG finder
# ----------------------------------------------------------------------
import fnmatch
import os
import re
from dataclasses import dataclass, field

from prance import MeasureError

KIT_NMOS = "sky130_fd_pr__nfet_*"

_TOKEN  = re.compile(r"'[^']*'|\"[^\"]*\"|\{[^}]*\}|=|[^\s=]+")
_NUMBER = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")
_SUFFIX = {
    None:  1.0,
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "mil": 25.4e-6,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
    "a":   1e-18,
}


@dataclass
class Instance:
    """X line of a netlist."""
    name: str
    nodes: list
    cell: str
    params: dict
    where: str


@dataclass
class Subckt:
    """Subcircuit definition."""
    name: str
    ports: list
    params: dict
    instances: list = field(default_factory=list)


@dataclass
class Netlist:
    """Subcircuit definitions and top-level instances of a netlist."""
    subckts: dict = field(default_factory=dict)
    top: list = field(default_factory=list)
    globals: set = field(default_factory=lambda: {"0"})


@dataclass
class Device:
    """Leaf instance of a flattened netlist.

    The factors are the m and mult values, as (where, key, text), of
    the instances above it in the hierarchy.
    """
    path: str
    cell: str
    nets: list
    params: dict
    factors: list
    where: str


def parse_number(text, what="value"):
    """Float value of a SPICE number such as 0.15, 1e-6, 5u or 2meg."""
    raw = text
    text = text.strip().lower()
    if len(text) >= 2 and text[0] + text[-1] in ("''", '""', "{}"):
        text = text[1:-1].strip()
    match = _NUMBER.match(text)
    if not match:
        raise MeasureError(f"{what} '{raw}' is not a plain number")
    return float(match.group(1)) * _SUFFIX[match.group(2)]


# ---- Reading ---------------------------------------------------------

def _strip_comment(line):
    line = line.split(";", 1)[0]
    match = re.search(r"(^|\s)\$", line)
    if match:
        line = line[:match.start()]
    return line


def _logical_lines(path, title):
    """Lines of a file as (where, text), with comments removed and
    continuation lines joined."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") \
            from None
    lines = []
    for number, text in enumerate(raw, start=1):
        if title and number == 1:
            continue
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = _strip_comment(stripped).strip()
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}:{number}: continuation line "
                                   f"with nothing to continue")
            where, previous = lines[-1]
            lines[-1] = (where, previous + " " + stripped[1:])
        elif stripped:
            lines.append((f"{path}:{number}", stripped))
    return lines


def _split_params(tokens, where):
    """Positional tokens and a dict of the key=value parameters."""
    positional, params = [], {}
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token == "params:":
            index += 1
        elif index + 1 < len(tokens) and tokens[index + 1] == "=":
            if index + 2 >= len(tokens):
                raise MeasureError(f"{where}: parameter '{token}' has no "
                                   f"value")
            params[token] = tokens[index + 2]
            index += 3
        elif token == "=":
            raise MeasureError(f"{where}: stray '='")
        elif params:
            raise MeasureError(f"{where}: '{token}' after the parameters")
        else:
            positional.append(token)
            index += 1
    return positional, params


def _include_path(target, including_file, deck_folder):
    """Include path, looked up beside the including file and then in
    the deck's folder (where ngspice runs)."""
    if os.path.isabs(target):
        return target
    for folder in (os.path.dirname(including_file), deck_folder):
        candidate = os.path.join(folder, target)
        if os.path.isfile(candidate):
            return candidate
    return os.path.join(os.path.dirname(including_file), target)


def _is_kit_library(target):
    """The kit's model files, which the run's header includes. Kit
    devices are leaves here, so their library is not read."""
    parts = os.path.normpath(target).split(os.sep)
    return "libs.tech" in parts or "libs.ref" in parts


def read_netlist(path, title=True):
    """Read a netlist and the files it includes.

    Set title for a deck that ngspice runs, whose first line is its
    title, and clear it for a file of subcircuits.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: netlist not found")
    netlist = Netlist()
    _read_into(netlist, path, title, os.path.dirname(path) or ".", [],
               [None])
    return netlist


def _read_into(netlist, path, title, deck_folder, stack, open_subckt):
    real = os.path.realpath(path)
    if real in stack:
        raise MeasureError(f"{path}: includes itself")
    stack = stack + [real]

    in_control = False
    for where, text in _logical_lines(path, title):
        keyword = text.split()[0].lower()
        if in_control:
            in_control = keyword != ".endc"
        elif keyword == ".control":
            in_control = True
        elif keyword in (".include", ".inc"):
            parts = text.split(None, 1)
            target = parts[1].strip().strip("'\"") if len(parts) > 1 else ""
            if not target:
                raise MeasureError(f"{where}: .include without a file")
            if _is_kit_library(target):
                continue
            included = _include_path(target, path, deck_folder)
            if not os.path.isfile(included):
                raise MeasureError(f"{where}: included file '{target}' "
                                   f"not found")
            _read_into(netlist, included, False, deck_folder, stack,
                       open_subckt)
        elif keyword == ".end":
            break
        else:
            _read_card(netlist, open_subckt, where, text.lower())

    if open_subckt[0] is not None and len(stack) == 1:
        raise MeasureError(
            f"{path}: .subckt {open_subckt[0].name} has no .ends")


def _read_card(netlist, open_subckt, where, text):
    """Take in one card. Only .subckt, .ends, .global and X lines bear
    on the connectivity, so every other card is passed over."""
    tokens = _TOKEN.findall(text)
    keyword = tokens[0]
    if keyword == ".subckt":
        if open_subckt[0] is not None:
            raise MeasureError(f"{where}: nested .subckt is not supported")
        positional, params = _split_params(tokens[1:], where)
        if not positional:
            raise MeasureError(f"{where}: .subckt without a name")
        name = positional[0]
        if name in netlist.subckts:
            raise MeasureError(f"{where}: .subckt {name} defined twice")
        open_subckt[0] = Subckt(name, positional[1:], params)
        netlist.subckts[name] = open_subckt[0]
    elif keyword == ".ends":
        if open_subckt[0] is None:
            raise MeasureError(f"{where}: .ends without .subckt")
        open_subckt[0] = None
    elif keyword == ".global":
        netlist.globals.update(tokens[1:])
    elif keyword.startswith("x"):
        positional, params = _split_params(tokens[1:], where)
        if len(positional) < 2:
            raise MeasureError(f"{where}: instance {keyword} needs nodes "
                               f"and a subcircuit name")
        instance = Instance(keyword, positional[:-1], positional[-1],
                            params, where)
        if open_subckt[0] is None:
            netlist.top.append(instance)
        else:
            open_subckt[0].instances.append(instance)


# ---- Flattening ------------------------------------------------------

def is_kit_nmos(cell):
    """True for the name of a kit NMOS subcircuit."""
    return fnmatch.fnmatchcase(cell.lower(), KIT_NMOS)


def flatten(netlist, top=None):
    """Leaf devices of a netlist with their flattened paths and nets.

    Without top the top-level instances are expanded. With top the
    named subcircuit is expanded, and its ports become nets of the same
    names. A net inside instance P is named P.<net>, and a port takes
    the parent's net. An instance of a subcircuit that the netlist does
    not define (a PDK device) or of a kit NMOS is a leaf.
    """
    devices = []
    if top is None:
        instances, nets, stack = netlist.top, {}, []
    else:
        top = top.lower()
        if top not in netlist.subckts:
            raise MeasureError(f"no .subckt {top} in the netlist")
        cell = netlist.subckts[top]
        instances = cell.instances
        nets = {port: port for port in cell.ports}
        stack = [top]
    _expand(netlist, instances, "", nets, [], stack, devices)
    return devices


def _expand(netlist, instances, prefix, nets, factors, stack, devices):
    def net_of(node):
        if node in netlist.globals:
            return node
        return nets.get(node, prefix + node)

    for instance in instances:
        path = prefix + instance.name
        mapped = [net_of(node) for node in instance.nodes]
        cell = netlist.subckts.get(instance.cell)
        if cell is None or is_kit_nmos(instance.cell):
            devices.append(Device(path, instance.cell, mapped,
                                  instance.params, factors, instance.where))
            continue

        if instance.cell in stack:
            raise MeasureError(f"{instance.where}: subcircuit "
                               f"{instance.cell} instantiates itself")
        if len(mapped) != len(cell.ports):
            raise MeasureError(
                f"{instance.where}: {instance.name} has {len(mapped)} "
                f"nodes, .subckt {cell.name} has {len(cell.ports)} ports")
        inner = factors + [(instance.where, key, instance.params[key])
                           for key in ("m", "mult")
                           if key in instance.params]
        _expand(netlist, cell.instances, path + ".",
                dict(zip(cell.ports, mapped)), inner,
                stack + [instance.cell], devices)


# ---- CG devices ------------------------------------------------------

def mosfet_terminals(device):
    """Drain, gate and source nets of a kit MOSFET instance."""
    if len(device.nets) < 3:
        raise MeasureError(f"{device.where}: {device.path} has "
                           f"{len(device.nets)} pins, a MOSFET has 4")
    return device.nets[:3]


def find_cg_devices(devices, gate_net, input_net):
    """Kit NMOS devices with the gate (pin 2) on gate_net and input_net
    on the drain (pin 1) or the source (pin 3).

    Both orientations are accepted because extraction assigns source
    and drain by geometry, finger by finger.
    """
    gate_net, input_net = gate_net.lower(), input_net.lower()
    found = []
    for device in devices:
        if not is_kit_nmos(device.cell):
            continue
        drain, gate, source = mosfet_terminals(device)
        if gate == gate_net and input_net in (drain, source):
            found.append(device)
    return found


def device_width(device):
    """Total width W * m * mult of a device, including m and mult of
    the instances above it. The kit's W covers all nf fingers."""
    if "w" not in device.params:
        raise MeasureError(f"{device.where}: {device.path} has no W")
    width = parse_number(device.params["w"], f"{device.path} W")
    for key in ("m", "mult"):
        if key in device.params:
            width *= parse_number(device.params[key],
                                  f"{device.path} {key}")
    for where, key, text in device.factors:
        width *= parse_number(text, f"{where}: {key}")
    return width


def total_width(devices):
    """Sum of the device widths."""
    return sum(device_width(device) for device in devices)


def cg_devices_checked(deck, gate_net, input_net, schematic, cell,
                       cell_gate, cell_input, tolerance=0.01):
    """CG devices of a deck, checked against the schematic's CG width.

    The schematic netlist holds the subcircuit cell, whose CG device has
    its gate on port cell_gate and its input on port cell_input.
    Returns the devices, their total width and the schematic's width.
    """
    found = find_cg_devices(flatten(read_netlist(deck, title=True)),
                            gate_net, input_net)
    if not found:
        raise MeasureError(f"{deck}: no kit NMOS with its gate on "
                           f"'{gate_net}' and '{input_net}' on a diffusion")
    reference = find_cg_devices(
        flatten(read_netlist(schematic, title=False), top=cell),
        cell_gate, cell_input)
    if not reference:
        raise MeasureError(f"{schematic}: no kit NMOS in {cell} with its "
                           f"gate on '{cell_gate}' and '{cell_input}' on a "
                           f"diffusion")

    width, expected = total_width(found), total_width(reference)
    if expected <= 0 or abs(width - expected) > tolerance * expected:
        raise MeasureError(
            f"CG width {width:g} over {len(found)} device(s) differs from "
            f"the schematic's {expected:g} by more than "
            f"{100 * tolerance:g}%")
    return found, width, expected
