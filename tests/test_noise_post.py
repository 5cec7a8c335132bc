import math

import numpy as np
import pytest

from capmeter.noise_post import (
    BOLTZMANN,
    SpectrumError,
    band_integral,
    estimate,
    ramp_window_integral,
    read_spectrum,
)

FREQ = np.geomspace(10e3, 10e9, 751)


def white(level):
    return FREQ, np.full_like(FREQ, level)


# KNOWN ANSWERS

def test_white_current_over_a_ramp_gives_s_t_over_2():
    period = 450e-9
    level = 1.2e-25
    assert ramp_window_integral(*white(level), period) == pytest.approx(level * period / 2, rel=0.02)


def test_ramp_length_scales_white_charge_linearly():
    short = ramp_window_integral(*white(1e-25), 300e-9)
    long = ramp_window_integral(*white(1e-25), 600e-9)
    assert long / short == pytest.approx(2.0, rel=0.03)


def test_low_frequency_noise_grows_with_t_squared():
    psd = 1e-20 * (10e3 / FREQ) ** 4
    short = ramp_window_integral(FREQ, psd, 300e-9)
    long = ramp_window_integral(FREQ, psd, 600e-9)
    assert long / short == pytest.approx(4.0, rel=0.05)


def test_band_integral_of_white_noise():
    assert band_integral(*white(4e-16), 66.7e6) == pytest.approx(4e-16 * (66.7e6 - 10e3), rel=1e-3)


def figures(tr_ns=10.0):
    return {"idac": 1e-6, "cphase1": 1.5e-12, "t1": 450e-9, "gm_array": 1e-5, "tr_ns": tr_ns,
            "trip_offset_mv": 0.0}


def test_terms_match_the_hand_budget():
    terms = estimate(figures(), white(1.2e-25), white(0.0), white((19e-9) ** 2), 27.0)
    assert terms["reset_ff"] == pytest.approx(math.sqrt(BOLTZMANN * 300.15 * 1.5e-12) / 0.3 * 1e15, rel=1e-9)
    assert terms["reset_ff"] == pytest.approx(0.26, abs=0.01)
    assert terms["dac_ff"] == pytest.approx(0.55, abs=0.02)
    assert terms["filter_ff"] == pytest.approx(0.0, abs=1e-9)
    assert terms["comparator_ff"] == pytest.approx(0.78, abs=0.02)
    rss = math.sqrt(sum(terms[k] ** 2 for k in ("reset_ff", "dac_ff", "filter_ff", "comparator_ff")))
    assert terms["cap_noise_ff"] == pytest.approx(rss)


def test_filter_term_is_taken_out_of_the_charge_path():
    vbp_level = 1e-16
    terms = estimate(figures(), white(2e-25), white(vbp_level), white(1e-18), 27.0)
    filter_only = estimate(figures(), white(1e-25 * 1e-30), white(vbp_level), white(1e-18), 27.0)
    assert terms["filter_ff"] == pytest.approx(filter_only["filter_ff"])
    assert terms["dac_ff"] ** 2 + terms["filter_ff"] ** 2 == pytest.approx(
        estimate(figures(), white(2e-25), white(0.0), white(1e-18), 27.0)["dac_ff"] ** 2, rel=1e-6)


def test_slower_decision_narrows_the_comparator_band():
    fast = estimate(figures(5.0), white(0.0), white(0.0), white(4e-16), 27.0)["comparator_ff"]
    slow = estimate(figures(10.0), white(0.0), white(0.0), white(4e-16), 27.0)["comparator_ff"]
    assert fast / slow == pytest.approx(math.sqrt(2), rel=0.01)


# BAD INPUT

def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(SpectrumError, match="missing"):
        read_spectrum(tmp_path / "none.txt")


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("1e4 1e-20\n2e4 x\n")
    with pytest.raises(SpectrumError):
        read_spectrum(path)


def test_falling_frequencies_fail(tmp_path):
    path = tmp_path / "falling.txt"
    rows = np.column_stack([FREQ[::-1], np.full_like(FREQ, 1e-20)])
    np.savetxt(path, rows)
    with pytest.raises(SpectrumError, match="not rising"):
        read_spectrum(path)
