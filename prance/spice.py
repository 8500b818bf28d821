# ----------------------------------------------------------------------
# spice.py  --  own decks of the command benches, run in ngspice
# ----------------------------------------------------------------------
import os
import re
import subprocess

from prance import MeasureError

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HARNESS   = os.path.join(ROOT, "benches", "harness.spice")
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
_VALUE    = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def require(environ, keys=("SIGNOFF_DIR", "SIGNOFF_HEADER",
                           "SIGNOFF_NETLIST")):
    """The variables that signoff sets for a command bench."""
    for key in keys:
        if not environ.get(key):
            raise MeasureError(f"{key} is not set")
    return [environ[key] for key in keys]


def harness_lines(path=HARNESS, environ=None):
    """The bench harness with its includes made absolute, because a
    command bench's deck runs in its own folder.

    signoff gives a command bench a row's `at` parameters only as
    environment variables, so the gain state is written back into the
    deck here, after the harness's own default.
    """
    environ = os.environ if environ is None else environ
    lines = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" \
                    and not os.path.isabs(words[1]):
                line = f".include {os.path.join(ROOT, words[1])}\n"
            lines.append(line.rstrip("\n"))
    state = environ.get("SIGNOFF_GAIN_LOW")
    if state is not None:
        try:
            value = float(state)
        except ValueError:
            raise MeasureError(f"SIGNOFF_GAIN_LOW='{state}' is not a "
                               f"number") from None
        if value not in (0.0, 1.0):
            raise MeasureError(f"SIGNOFF_GAIN_LOW={state} is not 0 or 1")
        lines.append(f".param gain_low = {value:g}")
    return lines


def run_deck(folder, name, lines, timeout=900):
    """Write the deck into the run folder, run it there in batch mode
    with the kit's compatibility settings, and return what it printed.
    The log is kept beside the deck."""
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    log = os.path.join(folder, os.path.splitext(name)[0] + ".log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} on "
                           f"{name}, see {log}")
    return result.stdout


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
