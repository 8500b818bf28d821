# ----------------------------------------------------------------------
# conftest.py  --  shared helpers for the prance tests
# ----------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

TESTS = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(TESTS)
CASES = os.path.join(TESTS, "cases")

# package from this working tree
if REPO not in sys.path:
    sys.path.insert(0, REPO)


def write_wrdata(path, scale_name, scale, vectors, repeat_scale=False):
    """Write a file as ngspice wrdata does with wr_singlescale and
    wr_vecnames set. Complex vectors take two columns."""
    names = [scale_name] * (2 if repeat_scale else 1)
    columns = [np.asarray(scale, dtype=float)] * len(names)
    for name, values in vectors:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{n:<15}" for n in names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" " + " ".join(f"{v: .14e}" for v in row) + "\n")


def run_ngspice(deck, folder):
    """Run a deck in batch mode in the folder. The test fails when
    ngspice is missing or the run fails."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the simulation tests need it")
    result = subprocess.run(["ngspice", "-b", os.path.basename(deck)],
                            cwd=folder, capture_output=True, text=True,
                            timeout=120)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}\n"
                    f"{result.stderr}")
    return result


def run_post(args, env=None, cwd=REPO):
    """Completed process of python3 -m prance.post with the args."""
    full_env = dict(os.environ)
    for name in ("SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        full_env.pop(name, None)
    full_env["PYTHONPATH"] = REPO + os.pathsep + full_env.get("PYTHONPATH",
                                                              "")
    full_env.update(env or {})
    return subprocess.run([sys.executable, "-m", "prance.post", *args],
                          cwd=cwd, env=full_env, capture_output=True,
                          text=True, timeout=60)


def figures(stdout):
    """Parse 'name = value' lines into a dict of floats."""
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# ---- Known two-ports -------------------------------------------------

def pad_s(t):
    """S of a matched attenuator with voltage transmission t."""
    return np.array([[[0, t], [t, 0]]], dtype=complex)


# S11 = S22 = 0.5, S12 = 0.5 and S21 = 2 give Delta = -0.75, so
# K = (1 - 0.25 - 0.25 + 0.5625) / (2 * 1) = 0.53125 and
# mu = 0.75 / (|0.5 + 0.375| + 1) = 0.4.
ACTIVE_S = np.array([[[0.5, 0.5], [2.0, 0.5]]], dtype=complex)
ACTIVE_K, ACTIVE_MU = 0.53125, 0.4
# A matched pad with S21 = 0.5 (6.02 dB) has K = (1 + 1/16) / (2/4)
# = 2.125 and mu = 1 / (1/4) = 4.
PAD6_K, PAD6_MU = 2.125, 4.0


def embed(z2, common=30.0):
    """3-port Z whose input and differential output reduce to z2. The
    common-mode impedance is added to every output entry."""
    z3 = np.empty((z2.shape[0], 3, 3), dtype=complex)
    z3[:, 0, 0] = z2[:, 0, 0]
    z3[:, 0, 1], z3[:, 0, 2] = z2[:, 0, 1] / 2, -z2[:, 0, 1] / 2
    z3[:, 1, 0], z3[:, 2, 0] = z2[:, 1, 0] / 2, -z2[:, 1, 0] / 2
    z3[:, 1, 1] = z3[:, 2, 2] = z2[:, 1, 1] / 4 + common
    z3[:, 1, 2] = z3[:, 2, 1] = -z2[:, 1, 1] / 4 + common
    return z3
