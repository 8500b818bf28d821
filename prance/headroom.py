# ----------------------------------------------------------------------
# headroom.py  --  saturation margin and CG transconductance at DC
# ----------------------------------------------------------------------
import fnmatch
import os
import re
import subprocess
import sys

from prance import MeasureError, netlist

PROG        = "prance.headroom"
ROOT        = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HARNESS     = os.path.join(ROOT, "benches", "harness.spice")
KIT_MOSFET  = "sky130_fd_pr__[np]fet_*"
DUT         = "xdut"
CELL        = "prance_lna"
CG_GATE     = "vbcg"
CG_INPUT    = "rfin"
SPICEINIT   = "set ngbehavior=hsa\nset num_threads=1\n"
_VALUE      = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


# ---- Devices ---------------------------------------------------------

def is_kit_mosfet(cell):
    """True for the name of a kit NMOS or PMOS subcircuit."""
    return fnmatch.fnmatchcase(cell.lower(), KIT_MOSFET)


def saturated_devices(devices):
    """Transistors that carry a bias current and must be saturated.

    Diode-connected devices (drain on the gate) are saturated by
    construction, MOS capacitors have drain and source on one net, and
    dummies have all three on one net, so all of those are left out.
    """
    found = []
    for device in devices:
        if not is_kit_mosfet(device.cell):
            continue
        drain, gate, source = netlist.mosfet_terminals(device)
        if drain in (gate, source):
            continue
        found.append(device)
    return found


def probe(device, quantity):
    """ngspice name of an operating-point quantity of a kit MOSFET
    instance inside the DUT."""
    return f"@m.{DUT}.{device.path.lower()}.m{device.cell.lower()}" \
           f"[{quantity}]"


# ---- Deck ------------------------------------------------------------

def harness_lines(path=HARNESS):
    """The bench harness with its includes made absolute, because the
    deck runs in its own folder."""
    lines = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" \
                    and not os.path.isabs(words[1]):
                line = f".include {os.path.join(ROOT, words[1])}\n"
            lines.append(line.rstrip("\n"))
    return lines


def write_deck(path, header, cells, devices, cg_devices):
    """Operating point of the amplifier in its bench, echoing vds and
    vdsat of every device and gm and gmbs of the CG devices."""
    lines = ["Prance saturation margin at the operating point",
             f".include {header}",
             f".include {cells}"]
    lines += harness_lines()
    lines += [
             "vsupply vext 0 dc {vdd}",
             "vsrc    emf  0 dc 0",
             "xsrc    emf  ant source50",
             ".control",
             "op"]
    for index, device in enumerate(devices):
        for quantity in ("vds", "vdsat"):
            lines.append(f"let {quantity}{index} = {probe(device, quantity)}")
            lines.append(f'echo "{quantity}{index} = $&{quantity}{index}"')
    for index, device in enumerate(cg_devices):
        for quantity in ("gm", "gmbs"):
            name = f"cg{quantity}{index}"
            lines.append(f"let {name} = {probe(device, quantity)}")
            lines.append(f'echo "{name} = $&{name}"')
    lines += [".endc", ".end", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def read_values(text, names):
    """Values of 'name = number' lines for every name asked for."""
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line.strip())
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"'{line.strip()}' is not a number") \
                    from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"ngspice printed no value for {missing[0]} "
                           f"and {len(missing) - 1} more")
    return values


# ---- Figures ---------------------------------------------------------

def margins_mv(values, devices):
    """|vds| - |vdsat| of each device, in mV, by device path."""
    return {device.path: 1e3 * (abs(values[f"vds{index}"])
                                - abs(values[f"vdsat{index}"]))
            for index, device in enumerate(devices)}


def figures(values, devices, cg_devices):
    margins = margins_mv(values, devices)
    worst = min(margins, key=margins.get)
    for path in sorted(margins, key=margins.get):
        sys.stderr.write(f"{PROG}: {path:<24} {margins[path]:8.1f} mV\n")
    gm = sum(values[f"cggm{index}"] for index in range(len(cg_devices)))
    gmb = sum(values[f"cggmbs{index}"] for index in range(len(cg_devices)))
    return worst, [("sat_margin_mv", margins[worst]),
                   ("sat_devices", len(devices)),
                   ("cg_gm_ms", 1e3 * gm), ("cg_gmb_ms", 1e3 * gmb)]


def run(environ):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environ.get(key):
            raise MeasureError(f"{key} is not set")
    folder = environ["SIGNOFF_DIR"]
    cells = environ["SIGNOFF_NETLIST"]
    flat = netlist.flatten(netlist.read_netlist(cells, title=False),
                           top=CELL)
    devices = saturated_devices(flat)
    if not devices:
        raise MeasureError(f"{cells}: no biased transistor in {CELL}")
    cg_devices = netlist.find_cg_devices(flat, CG_GATE, CG_INPUT)
    if not cg_devices:
        raise MeasureError(f"{cells}: no kit NMOS with its gate on "
                           f"{CG_GATE} and {CG_INPUT} on a diffusion")

    deck = os.path.join(folder, "headroom.sp")
    write_deck(deck, environ["SIGNOFF_HEADER"], cells, devices, cg_devices)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    with open(os.path.join(folder, "headroom.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, "
                           f"see {folder}/headroom.log")
    names = [f"{quantity}{index}" for index in range(len(devices))
             for quantity in ("vds", "vdsat")]
    names += [f"cg{quantity}{index}" for index in range(len(cg_devices))
              for quantity in ("gm", "gmbs")]
    values = read_values(result.stdout, names)
    return figures(values, devices, cg_devices)


def main():
    try:
        _, lines = run(os.environ)
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        sys.stderr.write(f"{PROG}: {error}\n")
        return 1
    for name, value in lines:
        print(f"{name} = {value:.12g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
