# ----------------------------------------------------------------------
# test_wrdata.py  --  wrdata reader, accepted layouts and refused files
# ----------------------------------------------------------------------
import numpy as np
import pytest

from conftest import write_wrdata
from prance import MeasureError
from prance.wrdata import read_wrdata

FREQ = np.array([1e9, 2e9, 3e9])
VA = np.array([1 + 2j, 3 - 4j, -5 + 0.5j])
REAL = np.array([0.1, 0.2, 0.3])


def test_complex_and_real_columns(tmp_path):
    path = tmp_path / "ac.txt"
    write_wrdata(path, "frequency", FREQ, [("v(a)", VA), ("x", REAL)])
    data = read_wrdata(path, scale="frequency")
    assert np.array_equal(data.scale, FREQ)
    assert np.array_equal(data.complex("V(A)"), VA)
    assert np.array_equal(data.real("x"), REAL)
    with pytest.raises(MeasureError, match="complex vector has two"):
        data.complex("x")
    with pytest.raises(MeasureError, match="real vector has one"):
        data.real("v(a)")


def test_repeated_scale_is_dropped(tmp_path):
    path = tmp_path / "noise.txt"
    write_wrdata(path, "frequency", FREQ, [("onoise_spectrum", REAL)],
                 repeat_scale=True)
    data = read_wrdata(path)
    assert data.names == ["onoise_spectrum"]
    assert np.array_equal(data.real("onoise_spectrum"), REAL)


def test_complex_scale_copy_is_dropped(tmp_path):
    # An ac plot saved with 'wrdata f frequency v(a)' repeats the scale
    # as a complex vector.
    path = tmp_path / "ac.txt"
    write_wrdata(path, "frequency", FREQ,
                 [("frequency", FREQ + 0j), ("v(a)", VA)])
    assert np.array_equal(read_wrdata(path).complex("v(a)"), VA)


def _write_text(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" frequency v(a) v(a)\n", "no data rows"),
    (" frequency v(a) v(a)\n 1e9 1.0 abc\n", "'abc' is not a number"),
    (" frequency v(a) v(a)\n 1e9 1.0 2.0\n 2e9 1.0\n", "line 3 has 2 cells"),
    (" frequency v(a) v(a)\n 1e9 1.0 nan\n", "is nan"),
    (" frequency v(a)\n 2e9 1.0\n 1e9 1.0\n", "does not increase"),
    (" volts v(a)\n 1 1.0\n", "header starts with 'volts'"),
])
def test_garbled_files_fail(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(_write_text(tmp_path, text))


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        read_wrdata(tmp_path / "nothing.txt")
    path = tmp_path / "ac.txt"
    write_wrdata(path, "frequency", FREQ, [("v(a)", VA)])
    with pytest.raises(MeasureError, match="no column 'v\\(b\\)'"):
        read_wrdata(path).complex("v(b)")
    with pytest.raises(MeasureError, match="scale is 'frequency'"):
        read_wrdata(path, scale="time")
