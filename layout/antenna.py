# ----------------------------------------------------------------------
# antenna.py  --  Magic antenna check and its verdict
# ----------------------------------------------------------------------
#   python3 layout/antenna.py build/gds/prance_lna.gds prance_lna build/antenna
import glob
import os
import re
import subprocess
import sys
import time

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC  = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic",
                        "sky130A.magicrc")
SCRIPT   = os.path.join(os.path.dirname(os.path.abspath(__file__)),
                        "antenna.tcl")

# Lines expected from "Reading extract file." to "antenna end"
QUIET = re.compile(r"(Reading extract file\.|Building flattened netlist\.|"
                   r"Running antenna checks\.|antennacheck finished\.|"
                   r"\s+\d+ gates analyzed\.|Feedback #\d+: .*|"
                   r"antenna feedback box .*|antenna end|)$")
COUNT     = re.compile(r"antenna feedback count (\d+)$")
VIOLATION = re.compile(r"Antenna violation detected at plane (\S+)$")
RATIO     = re.compile(r"Effective antenna ratio (\S+) > limit (\S+)$")
CELL      = re.compile(r"Cell: (\S+)$")
GATE      = re.compile(r"Gate rect (.*)$")
ANTENNA   = re.compile(r"Antenna rect .*$")


def run_magic(gds, top, folder):
    os.makedirs(folder, exist_ok=True)
    for old in glob.glob(os.path.join(folder, "*.ext")):
        os.remove(old)
    environment = dict(os.environ, ANTENNA_GDS=os.path.abspath(gds),
                       ANTENNA_TOP=top)
    log_path = os.path.join(folder, "magic.log")
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, SCRIPT],
            cwd=folder, env=environment, stdin=subprocess.DEVNULL,
            stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        return result.returncode, log.read().splitlines()


def judge(returncode, lines):
    """Return (violations, problems) from Magic's exit status and log."""
    violations, problems = [], []
    if returncode != 0:
        problems.append(f"Magic exited with {returncode}")
    problems += [line for line in lines if line.startswith("antenna error")]
    for required in ("Reading extract file.", "Running antenna checks.",
                     "antennacheck finished.", "antenna end"):
        if required not in lines:
            problems.append(f"no '{required}' line")
    if problems:
        return violations, problems

    # Magic's messages and errors share one log, so a violation line
    # could land outside the check's part and is looked for everywhere.
    first = lines.index("Reading extract file.")
    last = lines.index("antenna end")
    for line in lines[:first] + lines[last:]:
        if VIOLATION.match(line) or RATIO.match(line):
            problems.append(f"violation line out of place: {line}")

    # Every line of the check's own part must be known
    count, cell = None, "unnamed"
    for line in lines[first:last]:
        if QUIET.match(line) or ANTENNA.match(line):
            continue
        match = CELL.match(line)
        if match:
            cell = match.group(1)
            continue
        match = VIOLATION.match(line)
        if match:
            violations.append({"cell": cell, "plane": match.group(1),
                               "ratio": "unread", "limit": "unread",
                               "gate": "unread"})
            cell = "unnamed"
            continue
        match = RATIO.match(line)
        if match and violations:
            violations[-1]["ratio"] = match.group(1)
            violations[-1]["limit"] = match.group(2)
            continue
        match = GATE.match(line)
        if match and violations:
            violations[-1]["gate"] = match.group(1)
            continue
        match = COUNT.match(line)
        if match and count is None:
            count = int(match.group(1))
            continue
        problems.append(f"unparsed line: {line}")

    if count is None:
        problems.append("no feedback count")
    elif count and not violations:
        problems.append(f"{count} feedback entries without a violation line")
    elif violations and not count:
        problems.append("violation lines without feedback entries")
    return violations, problems


def main(argv):
    if len(argv) != 4:
        sys.stderr.write("usage: antenna.py LAYOUT.gds TOP FOLDER\n")
        return 2
    gds, top, folder = argv[1:]
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        print(f"antenna: FAIL, {gds} not found or empty")
        return 1

    start = time.monotonic()
    returncode, lines = run_magic(gds, top, folder)
    violations, problems = judge(returncode, lines)
    if not os.path.isfile(os.path.join(folder, top + ".ext")):
        problems.append(f"no {top}.ext written")
    seconds = time.monotonic() - start

    # Gate rectangles are in Magic's internal units, the feedback boxes
    # in the log are in um.
    for violation in violations:
        print("antenna: violation in {cell} at {plane}, ratio {ratio} > "
              "{limit}, gate {gate}".format(**violation))
    for problem in problems:
        print(f"antenna: {problem}")
    if violations or problems:
        print(f"antenna: FAIL, {len(violations)} violations, "
              f"log in {folder}/magic.log")
        return 1
    print(f"antenna: PASS, no violations in {top} ({seconds:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
