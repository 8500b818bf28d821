# ----------------------------------------------------------------------
# test_touchstone.py  --  three-port Touchstone export
# ----------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest
import skrf

from conftest import REPO, write_wrdata
from prance import MeasureError
from prance import touchstone

PORTS = ("v(ant)", "v(outp)", "v(outn)")
FREQ  = np.array([1e8, 2.4e9, 1e10])


def write_zports(folder, freq, z, order=(1, 2, 3)):
    """Write column k of Z as zport<order[k]>.txt."""
    os.makedirs(folder, exist_ok=True)
    for k, number in enumerate(order):
        write_wrdata(os.path.join(folder, f"zport{number}.txt"), "frequency",
                     freq, [(PORTS[j], z[:, j, k]) for j in range(3)])


def z_of_s(s, z0=50.0):
    """Z of S at one real reference on every port."""
    identity = np.eye(s.shape[-1])
    return z0 * np.linalg.solve((identity - s).transpose(0, 2, 1),
                                (identity + s).transpose(0, 2, 1)
                                ).transpose(0, 2, 1)


def known_s():
    """Non-reciprocal 3-port S that changes with frequency."""
    base = np.array([[0.2 + 0.1j, 0.01, -0.02j],
                     [1.5 - 0.5j, 0.3, 0.05],
                     [-1.2 + 0.7j, 0.04j, -0.25 + 0.1j]])
    return np.stack([base * scale for scale in (1.0, 0.8, 0.5j)])


def run_export(run, corner, out, state="hg"):
    env = dict(os.environ)
    env["PYTHONPATH"] = REPO + os.pathsep + env.get("PYTHONPATH", "")
    return subprocess.run(
        [sys.executable, "-m", "prance.touchstone", "--run", str(run),
         "--corner", corner, "--state", state, "--out", str(out)],
        cwd=REPO, env=env, capture_output=True, text=True, timeout=60)


def sparams_folder(run, corner="tt"):
    return os.path.join(run, "spec", "sparams", corner)


def lg_folder(run, corner="tt"):
    return sparams_folder(run, corner + "_gain_low_1")


# ---- Known networks --------------------------------------------------

def test_diagonal_z_by_hand(tmp_path):
    # 100, 50 and 25 ohm to ground give S11 = 1/3, S22 = 0, S33 = -1/3.
    z = np.zeros((FREQ.size, 3, 3), dtype=complex)
    z[:, 0, 0], z[:, 1, 1], z[:, 2, 2] = 100, 50, 25
    write_zports(sparams_folder(tmp_path), FREQ, z)
    out = tmp_path / "out" / "diagonal.s3p"
    result = run_export(tmp_path, "tt", out)
    assert result.returncode == 0, result.stderr

    s = skrf.Network(str(out)).s
    expected = np.zeros((FREQ.size, 3, 3), dtype=complex)
    expected[:, 0, 0], expected[:, 2, 2] = 1 / 3, -1 / 3
    np.testing.assert_allclose(s, expected, atol=1e-9, rtol=0)


def test_round_trip_of_a_known_s(tmp_path):
    s = known_s()
    write_zports(sparams_folder(tmp_path), FREQ, z_of_s(s))
    out = tmp_path / "prance_lna_tt.s3p"
    result = run_export(tmp_path, "tt", out)
    assert result.returncode == 0, result.stderr
    assert result.stdout == result.stderr == ""

    umask = os.umask(0)
    os.umask(umask)
    assert out.stat().st_mode & 0o777 == 0o666 & ~umask

    network = skrf.Network(str(out))
    assert network.nports == 3
    np.testing.assert_allclose(network.f, FREQ, rtol=1e-12)
    np.testing.assert_allclose(network.z0, 50.0)
    np.testing.assert_allclose(network.s, s, atol=1e-9, rtol=0)


def test_header_names_the_command_and_the_units(tmp_path):
    write_zports(sparams_folder(tmp_path, "ss_hot"), FREQ, z_of_s(known_s()))
    out = tmp_path / "prance_lna_ss_hot.s3p"
    assert run_export(tmp_path, "ss_hot", out).returncode == 0
    lines = out.read_text().splitlines()
    comments = "\n".join(line for line in lines if line.startswith("!"))
    assert "generated from the extracted core in its sparams bench by" \
        in comments
    assert (f"python3 -m prance.touchstone --run {tmp_path} --corner "
            f"ss_hot --state hg --out {out}") in comments
    assert "corner ss_hot, HG (gain_low = 0)" in comments
    option = [line for line in lines if line.startswith("#")]
    assert [line.split() for line in option] == [
        ["#", "Hz", "S", "RI", "R", "50.0"]]


def test_swapped_output_files_give_a_different_file(tmp_path):
    z = z_of_s(known_s())
    write_zports(sparams_folder(tmp_path / "a"), FREQ, z)
    write_zports(sparams_folder(tmp_path / "b"), FREQ, z, order=(1, 3, 2))
    for name in ("a", "b"):
        result = run_export(tmp_path / name, "tt", tmp_path / f"{name}.s3p")
        assert result.returncode == 0, result.stderr

    first = skrf.Network(str(tmp_path / "a.s3p")).s
    second = skrf.Network(str(tmp_path / "b.s3p")).s
    body = lambda path: [line for line in path.read_text().splitlines()
                         if not line.startswith("!")]
    assert body(tmp_path / "a.s3p") != body(tmp_path / "b.s3p")
    assert np.max(np.abs(first - second)) > 0.1

    # Swapping the files swaps the columns of Z but not its rows, which
    # is no relabeling of the ports.
    swapped = skrf.network.z2s(z[:, :, [0, 2, 1]], 50.0)
    np.testing.assert_allclose(second, swapped, atol=1e-9, rtol=0)


# ---- Gain states -----------------------------------------------------

def test_each_state_reads_its_own_folder(tmp_path):
    # HG and LG hold different networks, so a state read from the other
    # folder shows.
    hg, lg = known_s(), 0.25 * known_s()
    write_zports(sparams_folder(tmp_path), FREQ, z_of_s(hg))
    write_zports(lg_folder(tmp_path), FREQ, z_of_s(lg))
    for state, expected in (("lg", lg), ("hg", hg)):
        out = tmp_path / f"prance_lna_tt_{state}.s3p"
        result = run_export(tmp_path, "tt", out, state)
        assert result.returncode == 0, result.stderr
        np.testing.assert_allclose(skrf.Network(str(out)).s, expected,
                                   atol=1e-9, rtol=0)
    comments = (tmp_path / "prance_lna_tt_lg.s3p").read_text()
    assert "corner tt, LG (gain_low = 1)" in comments
    assert "--state lg" in comments


def test_lg_without_its_folder_fails(tmp_path):
    # The HG folder is there, and must not stand in for LG.
    write_zports(sparams_folder(tmp_path), FREQ, z_of_s(known_s()))
    out = tmp_path / "prance_lna_tt_lg.s3p"
    result = run_export(tmp_path, "tt", out, "lg")
    assert result.returncode == 1
    assert "sparams/tt_gain_low_1: run folder not found" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("state", ["LG", "gain_low_1", ""])
def test_unknown_state_is_a_usage_error(tmp_path, state):
    write_zports(lg_folder(tmp_path), FREQ, z_of_s(known_s()))
    out = tmp_path / "out.s3p"
    result = run_export(tmp_path, "tt", out, state)
    assert result.returncode == 2
    assert result.stderr.startswith("prance.touchstone: ")
    assert not out.exists()


def test_run_folder_by_bench_and_state(tmp_path):
    for name in ("tt_gain_low_0", "tt_gain_low_1"):
        os.makedirs(tmp_path / "spec" / "compression" / name)
    assert touchstone.run_folder(str(tmp_path), "compression", "tt",
                                 "hg").endswith("compression/tt_gain_low_0")
    assert touchstone.run_folder(str(tmp_path), "compression", "tt",
                                 "lg").endswith("compression/tt_gain_low_1")
    with pytest.raises(MeasureError, match="no run in state lg"):
        touchstone.run_folder(str(tmp_path), "step", "tt", "lg")
    with pytest.raises(MeasureError, match="modechange/tt_gain_low_0: run "
                                           "folder not found"):
        touchstone.run_folder(str(tmp_path), "modechange", "tt", "hg")


# ---- Faults ----------------------------------------------------------

def test_missing_zport_fails_and_writes_nothing(tmp_path):
    write_zports(sparams_folder(tmp_path), FREQ, z_of_s(known_s()))
    os.unlink(os.path.join(sparams_folder(tmp_path), "zport3.txt"))
    out = tmp_path / "out.s3p"
    result = run_export(tmp_path, "tt", out)
    assert result.returncode == 1
    assert result.stderr.startswith("prance.touchstone: ")
    assert "zport3.txt: file not found" in result.stderr
    assert not out.exists()
    assert os.listdir(tmp_path) == ["spec"]


def test_missing_corner_fails(tmp_path):
    write_zports(sparams_folder(tmp_path), FREQ, z_of_s(known_s()))
    result = run_export(tmp_path, "ff_hot", tmp_path / "out.s3p")
    assert result.returncode == 1
    assert "run folder not found" in result.stderr


def test_garbled_zport_fails_and_keeps_the_old_file(tmp_path):
    folder = sparams_folder(tmp_path)
    write_zports(folder, FREQ, z_of_s(known_s()))
    out = tmp_path / "out.s3p"
    out.write_text("earlier\n")
    path = os.path.join(folder, "zport2.txt")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("e+09", "e+O9", 1))
    result = run_export(tmp_path, "tt", out)
    assert result.returncode == 1
    assert "zport2.txt: line" in result.stderr
    assert out.read_text() == "earlier\n"


def test_frequencies_must_agree_across_files(tmp_path):
    folder = sparams_folder(tmp_path)
    z = z_of_s(known_s())
    write_zports(folder, FREQ, z)
    write_wrdata(os.path.join(folder, "zport2.txt"), "frequency",
                 FREQ * 1.01, [(PORTS[j], z[:, j, 1]) for j in range(3)])
    with pytest.raises(MeasureError, match="frequencies differ"):
        touchstone.read_z(folder)


def test_out_must_be_an_s3p_file(tmp_path):
    write_zports(sparams_folder(tmp_path), FREQ, z_of_s(known_s()))
    result = run_export(tmp_path, "tt", tmp_path / "out.s2p")
    assert result.returncode == 2
    assert ".s3p" in result.stderr
    assert not (tmp_path / "out.s2p").exists()
