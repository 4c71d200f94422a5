import pytest

from meas.logic import LogicError, reset_unknown


def test_counts_unknown_bits():
    output = "unknown output bits after reset: 3\nreset: 2 passed, 6 failed\n"
    assert reset_unknown(output) == 3


def test_clean_reset():
    output = "unknown output bits after reset: 0\nreset: 8 passed, 0 failed\n"
    assert reset_unknown(output) == 0


@pytest.mark.parametrize("output", [
    "",
    "reset: 8 passed, 0 failed\n",
    "unknown output bits after reset: 0\n",
    "unknown output bits after reset: x\nreset: 8 passed, 0 failed\n",
    "unknown output bits after reset: 0\nreset: 0 passed, 0 failed\n",
    "unknown output bits after reset: 0\nunknown output bits after reset: 0\nreset: 8 passed, 0 failed\n",
])
def test_garbled_output_fails(output):
    with pytest.raises(LogicError):
        reset_unknown(output)
