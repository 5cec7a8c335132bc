import numpy as np
import pytest

from capmeter.linearity import TransferError, linearity
from capmeter.runlog import read_figures

IDEAL = 50.0 * np.arange(32)


def test_ideal_transfer_is_linear():
    result = linearity(IDEAL)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["lsb_na"] == pytest.approx(50.0)


def test_offset_and_gain_do_not_count():
    assert linearity(3.0 + 1.7 * IDEAL)["inl_lsb"] == pytest.approx(0, abs=1e-12)


def test_known_midscale_step():
    # bit 4 (16 units) is 0.4 LSB heavy: the 15 to 16 step is 1.4 LSB
    currents = 50.0 * (np.arange(32) + 0.4 * (np.arange(32) >= 16))
    lsb = (currents[-1] - currents[0]) / 31
    result = linearity(currents)
    assert result["dnl_lsb"] == pytest.approx((50.0 + 20.0) / lsb - 1)
    assert result["dnl_lsb"] == pytest.approx(0.382, abs=0.001)
    assert result["inl_lsb"] == pytest.approx(15 - 15 * 50.0 / lsb)
    assert result["inl_lsb"] == pytest.approx(0.191, abs=0.001)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_is_found_in_both_orders(sign):
    small = IDEAL.copy()
    small[5] += sign * 5.0
    small[25] -= sign * 12.0
    result = linearity(small)
    assert result["dnl_lsb"] == pytest.approx(12.0 / 50.0, rel=1e-9)
    reversed_order = IDEAL.copy()
    reversed_order[5] -= sign * 12.0
    reversed_order[25] += sign * 5.0
    assert linearity(reversed_order)["dnl_lsb"] == pytest.approx(12.0 / 50.0, rel=1e-9)


def test_missing_code_fails():
    with pytest.raises(TransferError, match="expected 32"):
        linearity(IDEAL[:31])


def test_falling_transfer_fails():
    with pytest.raises(TransferError, match="does not rise"):
        linearity(IDEAL[::-1])


def test_garbled_value_fails():
    currents = IDEAL.copy()
    currents[7] = np.nan
    with pytest.raises(TransferError):
        linearity(currents)


def test_codes_read_from_echo_lines():
    log = "\n".join(f"dac_code{code} = {50.0 * code:.6g}" for code in range(32))
    figures = read_figures(log)
    assert linearity([figures[f"dac_code{code}"] for code in range(32)])["dnl_lsb"] < 1e-9
