# ----------------------------------------------------------------------
# headroom.py  --  saturation margin and CG transconductance at DC
# ----------------------------------------------------------------------
import fnmatch
import os
import re
import subprocess
import sys

from prance import MeasureError, netlist, spice
from prance.spice import read_values

PROG        = "prance.headroom"
KIT_MOSFET  = "sky130_fd_pr__[np]fet_*"
DUT         = "xdut"
CELL        = "prance_lna"
CG_GATE     = "vbcg"
CG_INPUT    = "rfin"
IDLE_AMPS   = 1e-6
RAILS       = ("vdd", "vss")

# The gain_low and enable pins and the phases that their inverters
# make (gl, glb; ena, enb; the bypass phases chg, chgb), as the
# schematic (xgain.gl) or the extraction (xgain_gl) names them.
STATE_NET   = re.compile(r"(^(gain_low|enable)$)|((^|[._])(glb?|ena|enb|chgb?)$)")


# ---- Devices ---------------------------------------------------------

def is_kit_mosfet(cell):
    """True for the name of a kit NMOS or PMOS subcircuit."""
    return fnmatch.fnmatchcase(cell.lower(), KIT_MOSFET)


def is_state_net(net):
    """True for the gain_low and enable pins and their phases."""
    return STATE_NET.search(net.lower()) is not None


def saturated_devices(devices):
    """Transistors that may carry a bias current and must then be
    saturated.

    Diode-connected devices (drain on the gate) are saturated by
    construction, MOS capacitors have drain and source on one net, and
    dummies have all three on one net. Devices whose gate is on the
    gain-state or enable pin or their phases are the inverters and
    switches, which work in triode or cut off, and devices whose gate is on a rail are
    the pin pull-downs, a stack in triode. All of those are left out.
    """
    found = []
    for device in devices:
        if not is_kit_mosfet(device.cell):
            continue
        drain, gate, source = netlist.mosfet_terminals(device)
        if drain in (gate, source) or is_state_net(gate) or gate in RAILS:
            continue
        found.append(device)
    return found


def probe(device, quantity):
    """ngspice name of an operating-point quantity of a kit MOSFET
    instance inside the DUT."""
    return f"@m.{DUT}.{device.path.lower()}.m{device.cell.lower()}" \
           f"[{quantity}]"


# ---- Deck ------------------------------------------------------------

def deck_lines(header, cells, devices, cg_devices):
    """Operating point of the amplifier in its bench, echoing vds and
    vdsat of every device and gm and gmbs of the CG devices."""
    lines = ["Prance saturation margin at the operating point",
             f".include {header}",
             f".include {cells}"]
    lines += spice.harness_lines()
    lines += [
             "vsupply vext 0 dc {vdd}",
             "vsrc    emf  0 dc 0",
             "xsrc    emf  ant source50",
             ".control",
             "op"]
    for index, device in enumerate(devices):
        for quantity in ("vds", "vdsat", "id"):
            lines.append(f"let {quantity}{index} = {probe(device, quantity)}")
            lines.append(f'echo "{quantity}{index} = $&{quantity}{index}"')
    for index, device in enumerate(cg_devices):
        for quantity in ("gm", "gmbs"):
            name = f"cg{quantity}{index}"
            lines.append(f"let {name} = {probe(device, quantity)}")
            lines.append(f'echo "{name} = $&{name}"')
    lines += [".endc", ".end"]
    return lines


# ---- Figures ---------------------------------------------------------

def margins_mv(values, devices):
    """|vds| - |vdsat| of each device that conducts, in mV, by device
    path. The cascode units that the gain state turns off and the
    mirror whose line is switched off carry no current, so they are
    left out."""
    return {device.path: 1e3 * (abs(values[f"vds{index}"])
                                - abs(values[f"vdsat{index}"]))
            for index, device in enumerate(devices)
            if abs(values[f"id{index}"]) >= IDLE_AMPS}


def figures(values, devices, cg_devices):
    margins = margins_mv(values, devices)
    if not margins:
        raise MeasureError("no transistor conducts at the operating point")
    worst = min(margins, key=margins.get)
    for path in sorted(margins, key=margins.get):
        sys.stderr.write(f"{PROG}: {path:<24} {margins[path]:8.1f} mV\n")
    gm = sum(values[f"cggm{index}"] for index in range(len(cg_devices)))
    gmb = sum(values[f"cggmbs{index}"] for index in range(len(cg_devices)))
    return worst, [("sat_margin_mv", margins[worst]),
                   ("sat_devices", len(margins)),
                   ("cg_gm_ms", 1e3 * gm), ("cg_gmb_ms", 1e3 * gmb)]


def run(environ):
    folder, header, cells = spice.require(environ)
    flat = netlist.flatten(netlist.read_netlist(cells, title=False),
                           top=CELL)
    devices = saturated_devices(flat)
    if not devices:
        raise MeasureError(f"{cells}: no biased transistor in {CELL}")
    cg_devices = netlist.find_cg_devices(flat, CG_GATE, CG_INPUT)
    if not cg_devices:
        raise MeasureError(f"{cells}: no kit NMOS with its gate on "
                           f"{CG_GATE} and {CG_INPUT} on a diffusion")

    stdout = spice.run_deck(folder, "headroom.sp",
                            deck_lines(header, cells, devices, cg_devices))
    names = [f"{quantity}{index}" for index in range(len(devices))
             for quantity in ("vds", "vdsat", "id")]
    names += [f"cg{quantity}{index}" for index in range(len(cg_devices))
              for quantity in ("gm", "gmbs")]
    values = read_values(stdout, names)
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
