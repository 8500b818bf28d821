# ----------------------------------------------------------------------
# test_spice.py  --  command-bench decks and the gain state
# ----------------------------------------------------------------------
import pytest

from prance import MeasureError, spice


def test_includes_are_made_absolute():
    lines = spice.harness_lines(environ={})
    includes = [line.split()[1] for line in lines
                if line.lower().startswith(".include")]
    assert includes and all(path.startswith("/") for path in includes)


def test_without_a_state_the_harness_default_stands():
    lines = spice.harness_lines(environ={})
    assert not any(line.startswith(".param gain_low =") for line in lines)


@pytest.mark.parametrize("text, value", [("1", "1"), ("1.0", "1"),
                                         ("0", "0"), ("0.0", "0")])
def test_the_state_is_written_after_the_harness(text, value):
    lines = spice.harness_lines(environ={"SIGNOFF_GAIN_LOW": text})
    assert lines[-1] == f".param gain_low = {value}"


@pytest.mark.parametrize("text", ["high", "", "2", "0.5"])
def test_a_garbled_state_fails(text):
    with pytest.raises(MeasureError, match="SIGNOFF_GAIN_LOW"):
        spice.harness_lines(environ={"SIGNOFF_GAIN_LOW": text})
