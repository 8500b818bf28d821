# ----------------------------------------------------------------------
# touchstone.py  --  three-port S-parameter export of one corner
# ----------------------------------------------------------------------
import os
import shlex
import sys
import tempfile

import numpy as np
import skrf

from prance import CommandParser, MeasureError, rf, run_command
from prance.wrdata import read_wrdata

PROG       = "prance.touchstone"
Z0_PORT    = 50.0
PORT_NODES = ("v(ant)", "v(outp)", "v(outn)")
PORT_NAMES = ("ant", "outp", "outn")
STATES     = ("hg", "lg")
GAIN_LOW   = {"hg": 0, "lg": 1}

# ---- Run folders -----------------------------------------------------
# A row with at = {gain_low = ...} adds the state to its folder name, so
# a bench whose rows name gain_low = 0 has no bare HG folder.
STATE_SUFFIXES = {
    "sparams":     {"hg": "", "lg": "_gain_low_1"},
    "noise":       {"hg": "", "lg": "_gain_low_1"},
    "psrr":        {"hg": "", "lg": "_gain_low_1"},
    "model":       {"hg": "", "lg": "_gain_low_1"},
    "compression": {"hg": "_gain_low_0", "lg": "_gain_low_1"},
    "modechange":  {"hg": "_gain_low_0", "lg": "_gain_low_1"},
}


def run_folder(run, bench, corner, state="hg"):
    """Folder of one bench run at a corner and gain state."""
    suffix = STATE_SUFFIXES.get(bench, {}).get(state)
    if suffix is None:
        raise MeasureError(f"bench {bench} has no run in state {state}")
    folder = os.path.join(run, "spec", bench, corner + suffix)
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: run folder not found")
    return folder


# ---- Z matrix --------------------------------------------------------

def read_z(folder):
    """Frequencies and the 3-port Z of one sparams run folder."""
    files = [read_wrdata(os.path.join(folder, f"zport{k}.txt"),
                         scale="frequency") for k in (1, 2, 3)]
    freq = files[0].scale
    for data in files[1:]:
        if data.scale.shape != freq.shape or not np.allclose(
                data.scale, freq, rtol=1e-9, atol=0):
            raise MeasureError(f"{data.path}: frequencies differ from "
                               f"{files[0].path}")

    # File k drives port k, so its node voltages are column k of Z.
    z = np.empty((freq.size, 3, 3), dtype=complex)
    for k, data in enumerate(files):
        for j, node in enumerate(PORT_NODES):
            z[:, j, k] = data.complex(node)
    return freq, z


def network(freq, z, comment=""):
    """skrf Network of a 3-port Z, with 50 ohm on every port and the
    frequency in Hz."""
    freq = np.asarray(freq, dtype=float)
    if freq.size == 0 or np.any(freq <= 0):
        raise MeasureError("Touchstone: frequencies must be positive")
    s = rf.z_to_s(z, np.full(3, Z0_PORT))
    frequency = skrf.Frequency.from_f(freq, unit="hz")
    result = skrf.Network(frequency=frequency, s=s, z0=Z0_PORT,
                          name="prance_lna")
    result.comments = comment
    return result


def touchstone_text(freq, z, comment=""):
    """Touchstone 1.0 text of a 3-port Z, in real and imaginary parts."""
    return network(freq, z, comment).write_touchstone(
        return_string=True, form="ri", skrf_comment=True)


def write_touchstone(folder, path, comment=""):
    """Write the S-parameters of one sparams run folder to path.

    Nothing is written unless the whole file can be formed.
    """
    freq, z = read_z(folder)
    text = touchstone_text(freq, z, comment)
    _write_atomic(path, text)
    return path


def file_mode():
    """Mode of a new file under the current umask. mkstemp makes its
    files private, which must not carry over to the result."""
    umask = os.umask(0)
    os.umask(umask)
    return 0o666 & ~umask


def _write_atomic(path, text):
    directory = os.path.dirname(os.path.abspath(path))
    os.makedirs(directory, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=directory, suffix=".part")
    try:
        with os.fdopen(handle, "w", encoding="ascii") as output:
            output.write(text)
        os.chmod(temporary, file_mode())
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


# ---- Command line ----------------------------------------------------

def _parser():
    parser = CommandParser(prog=PROG, description="Write a corner's "
                           "3-port S-parameters as a Touchstone file.")
    parser.add_argument("--run", required=True,
                        help="signoff run folder, such as "
                             "build/signoff/prance")
    parser.add_argument("--corner", required=True, help="corner name")
    parser.add_argument("--state", required=True, choices=STATES,
                        help="gain state, hg (gain_low = 0) or lg "
                             "(gain_low = 1)")
    parser.add_argument("--out", required=True, help="output .s3p file")
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    args = _parser().parse_args(argv)
    if not args.out.lower().endswith(".s3p"):
        sys.stderr.write(f"{PROG}: {args.out}: a three-port file must end "
                         f"in .s3p\n")
        return 2

    command = " ".join(["python3 -m", PROG] + [shlex.quote(a) for a in argv])
    comment = "\n".join([
        f" Prance LNA, corner {args.corner}, {args.state.upper()} "
        f"(gain_low = {GAIN_LOW[args.state]}), generated from the "
        f"extracted core in its sparams bench by",
        f" {command}",
        " Ports: " + ", ".join(f"{k} {name}" for k, name in
                               enumerate(PORT_NAMES, start=1))
        + f", each referred to {Z0_PORT:g} ohm"])

    def work():
        folder = run_folder(args.run, "sparams", args.corner, args.state)
        write_touchstone(folder, args.out, comment)
        return []

    return run_command(PROG, work)


if __name__ == "__main__":
    sys.exit(main())
