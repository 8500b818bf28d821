# ----------------------------------------------------------------------
# test_model_check.py  --  full-band comparison of model and transistors
# ----------------------------------------------------------------------
import numpy as np
import pytest

from prance import MeasureError
from prance import model_check


def sweep(path, freq, nf):
    with open(path, "w") as handle:
        handle.write("frequency_hz,nf_db\n")
        for frequency, value in zip(freq, nf):
            handle.write(f"{float(frequency)!r},{float(value)!r}\n")
    return str(path)


def test_equal_sweeps_agree_and_an_offset_shows_in_its_band(tmp_path):
    freq = np.logspace(8, 10, 41)
    nf = 3.0 + np.log10(freq / 1e8)
    transistor = model_check.read_sweep(sweep(tmp_path / "t.csv", freq, nf))
    same = model_check.read_sweep(sweep(tmp_path / "m.csv", freq, nf))
    assert model_check.band_errors(transistor, same) == \
        pytest.approx([0, 0, 0], abs=1e-12)

    # 0.5 dB high from 4 GHz up only
    shifted = nf + np.where(freq >= 4e9, 0.5, 0.0)
    model = model_check.read_sweep(sweep(tmp_path / "s.csv", freq, shifted))
    assert model_check.band_errors(transistor, model) == \
        pytest.approx([0, 0, 0.5], abs=1e-9)


def test_model_on_another_grid_is_interpolated(tmp_path):
    freq = np.logspace(8, 10, 41)
    linear = np.linspace(1e8, 1e10, 100)
    transistor = model_check.read_sweep(
        sweep(tmp_path / "t.csv", freq, np.log10(freq)))
    model = model_check.read_sweep(
        sweep(tmp_path / "m.csv", linear, np.log10(linear)))
    assert max(model_check.band_errors(transistor, model)) < 1e-9


def test_missing_or_garbled_sweeps_fail(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        model_check.read_sweep(str(tmp_path / "none.csv"))
    bad = tmp_path / "bad.csv"
    bad.write_text("frequency_hz,nf_db\n1e9,abc\n2e9,3\n")
    with pytest.raises(MeasureError):
        model_check.read_sweep(str(bad))
    header = tmp_path / "header.csv"
    header.write_text("f,nf\n1e9,3\n2e9,3\n")
    with pytest.raises(MeasureError, match="header"):
        model_check.read_sweep(str(header))


def test_a_missing_figure_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("gain_db = 19.2\n")
    figures = model_check.read_figures(str(log))
    with pytest.raises(MeasureError, match="iip3_dbm"):
        model_check.figure(figures, "iip3_dbm", str(log))


def test_state_folders_and_the_agreement_limit():
    assert model_check.state_folder("hg", "ss_hot") == "ss_hot"
    assert model_check.state_folder("lg", "tt") == "tt_gain_low_1"
    with pytest.raises(MeasureError, match="gain state"):
        model_check.state_folder("mid", "tt")
    assert model_check.agreement(-0.5, -1.0) == (pytest.approx(0.5), True)
    assert model_check.agreement(-1.0, 0.2) == (pytest.approx(-1.2), False)
    assert model_check.agreement(0.2, -1.0) == (pytest.approx(1.2), False)


def test_no_two_tone_run_fails(tmp_path):
    assert model_check.main(["--run", str(tmp_path)]) == 1
