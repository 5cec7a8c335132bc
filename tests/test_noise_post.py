import math

import numpy as np
import pytest

from capmeter.noise_post import (
    BOLTZMANN,
    SpectrumError,
    band_integral,
    comparator_parts,
    decision_lag,
    estimate,
    ramp_window_integral,
    read_spectrum,
    shaped_noise,
    transfer,
)

FREQ = np.geomspace(10e3, 10e9, 751)


def white(level):
    return FREQ, np.full_like(FREQ, level)


def single_pole(tau):
    return 1 / (1 + (2 * np.pi * FREQ * tau) ** 2)


def comparator(level, tau=20e-9, gain=3.0, first=None):
    """Spectra at out2 of a comparator with one pole at tau, then those of its first stage.

    The first stage's input noise is first (V^2/Hz, white; level / 4 unless given), with one pole
    at tau and a gain of 1.4.
    """
    first = level / 4 if first is None else first
    return (white(level), (FREQ, level * gain**2 * single_pole(tau)),
            white(first), (FREQ, first * 1.4**2 * single_pole(tau)))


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


def test_single_pole_stage_has_a_band_of_one_over_four_tau():
    freq, shape, gain = transfer(*comparator(4e-16, tau=20e-9)[:2])
    assert shape[0] == pytest.approx(1.0)
    assert gain == pytest.approx(9.0, rel=1e-4)
    variance, band = shaped_noise(freq, np.full_like(freq, 4e-16), shape)
    assert band == pytest.approx(12.5e6, rel=0.01)
    assert variance == pytest.approx(4e-16 * 12.5e6, rel=0.01)


def test_two_poles_have_a_band_of_one_over_four_times_their_sum():
    onoise = (FREQ, 1e-16 * 2500 * single_pole(15e-9) * single_pole(5e-9))
    freq, shape, gain = transfer(white(1e-16), onoise)
    assert gain == pytest.approx(2500)
    assert shaped_noise(freq, np.full_like(freq, 1e-16), shape)[1] == pytest.approx(12.5e6, rel=0.01)


def test_transfer_is_the_ratio_of_output_to_input():
    # the output spectrum alone carries the shape; a flat gain cancels
    _, low_gain, _ = transfer(*comparator(1e-16, gain=2.0)[:2])
    _, high_gain, _ = transfer(*comparator(9e-16, gain=5.0)[:2])
    assert np.allclose(low_gain, high_gain)


# COMPARATOR PARTS

def parts_of(total_level, first_level, total_tau=20e-9, first_tau=15e-9):
    total = single_pole(total_tau)
    first = single_pole(first_tau)
    return comparator_parts(FREQ, np.full_like(FREQ, total_level), total,
                            np.full_like(FREQ, first_level), first)


def test_parts_split_the_variance_at_out2():
    # 19 nV at out2 over 12.5 MHz; 10 nV of it is the first stage's, through the same transfer
    parts = parts_of(361e-18, 100e-18)
    assert parts["total"] == pytest.approx(361e-18 * 12.5e6, rel=0.01)
    assert parts["band"] == pytest.approx(12.5e6, rel=0.01)
    assert parts["first"] == pytest.approx(100e-18 * 12.5e6, rel=0.01)
    assert parts["decision"] == pytest.approx(261e-18 * 12.5e6, rel=0.01)
    assert parts["first"] + parts["decision"] == pytest.approx(parts["total"])
    # the first stage alone, through its own pole at 15 ns
    assert parts["first_own"] == pytest.approx(100e-18 / (4 * 15e-9), rel=0.01)
    assert parts["first_band"] == pytest.approx(1 / (4 * 15e-9), rel=0.01)


def test_first_stage_louder_than_the_whole_leaves_no_decision_share():
    parts = parts_of(100e-18, 361e-18)
    assert parts["decision"] == 0.0
    assert parts["first"] == parts["total"]


def test_comparator_parts_on_other_grids_fail():
    with pytest.raises(SpectrumError, match="one frequency grid"):
        comparator_parts(FREQ, np.full_like(FREQ, 1e-16), single_pole(20e-9),
                         np.full(len(FREQ) - 1, 1e-16), single_pole(20e-9)[:-1])


def figures(caps=(1.28e-12, 1.5e-12, 1.55e-12), lag=1.0, gain=3.0):
    """The deck's figures, with out2 crossing at 1/lag of the slope that its gain gives."""
    result = {"idac": 1e-6, "gm_array": 1e-5, "trip_offset_mv": 0.0}
    result.update({f"cphase{k}": cap for k, cap in enumerate(caps)})
    result.update({f"out2_slope{k}_v_us": gain * 1e-6 / cap / lag * 1e-6 for k, cap in enumerate(caps)})
    return result


def test_terms_match_the_hand_budget():
    # phase 1: C = 1.5 pF, T = 450 ns, 1.2e-25 A^2/Hz, 19 nV/rtHz at out2 over 12.5 MHz
    terms = estimate(figures(), white(1.2e-25), white(0.0), *comparator((19e-9) ** 2, first=(10e-9) ** 2), 27.0)
    assert terms["ramp1_ns"] == pytest.approx(450.0)
    assert terms["reset1_ff"] == pytest.approx(math.sqrt(BOLTZMANN * 300.15 * 1.5e-12) / 0.3 * 1e15, rel=1e-9)
    assert terms["reset1_ff"] == pytest.approx(0.26, abs=0.01)
    assert terms["dac1_ff"] == pytest.approx(0.55, abs=0.02)
    assert terms["filter1_ff"] == pytest.approx(0.0, abs=1e-9)
    assert terms["comparator1_ff"] == pytest.approx(1.5e-12 * 19e-9 * math.sqrt(12.5e6) / 0.3 * 1e15, rel=0.01)
    assert terms["comparator1_ff"] == pytest.approx(0.336, abs=0.005)
    rss = math.sqrt(sum(terms[f"{name}1_ff"] ** 2 for name in ("reset", "dac", "filter", "comparator")))
    assert terms["total1_ff"] == pytest.approx(rss)
    assert terms["comparator_band_mhz"] == pytest.approx(12.5, rel=0.01)
    assert terms["comparator_sv_nv"] == pytest.approx(19.0, rel=0.01)
    assert terms["comparator_uv"] == pytest.approx(19e-3 * math.sqrt(12.5e6), rel=0.01)
    assert terms["comparator_first_uv"] == pytest.approx(10e-3 * math.sqrt(12.5e6), rel=0.01)
    assert terms["comparator_decision_uv"] == pytest.approx(math.sqrt(19**2 - 10**2) * 1e-3 * math.sqrt(12.5e6),
                                                            rel=0.01)
    assert terms["comparator_gain"] == pytest.approx(3.0, rel=1e-4)
    assert terms["first_stage_uv"] == pytest.approx(terms["comparator_first_uv"], rel=1e-6)
    assert terms["first_stage_band_mhz"] == pytest.approx(12.5, rel=0.01)
    assert terms["first_stage_gain"] == pytest.approx(1.4, rel=1e-4)


def test_each_phase_has_its_own_ramp_and_terms():
    terms = estimate(figures(), white(1.2e-25), white(1e-16), *comparator((19e-9) ** 2), 27.0)
    assert terms["ramp0_ns"] == pytest.approx(384.0)
    assert terms["ramp2_ns"] == pytest.approx(465.0)
    # white charge noise grows as sqrt(T), the others as C
    assert terms["dac2_ff"] / terms["dac0_ff"] == pytest.approx(math.sqrt(1.55 / 1.28), rel=0.03)
    assert terms["comparator2_ff"] / terms["comparator0_ff"] == pytest.approx(1.55 / 1.28, rel=1e-9)
    assert terms["reset2_ff"] / terms["reset0_ff"] == pytest.approx(math.sqrt(1.55 / 1.28), rel=1e-9)


def test_filter_term_is_taken_out_of_the_charge_path():
    vbp_level = 1e-16
    spectra = comparator(1e-18)
    terms = estimate(figures(), white(2e-25), white(vbp_level), *spectra, 27.0)
    filter_only = estimate(figures(), white(1e-25 * 1e-30), white(vbp_level), *spectra, 27.0)
    assert terms["filter_ff"] == pytest.approx(filter_only["filter_ff"])
    assert terms["dac_ff"] ** 2 + terms["filter_ff"] ** 2 == pytest.approx(
        estimate(figures(), white(2e-25), white(0.0), *spectra, 27.0)["dac_ff"] ** 2, rel=1e-6)


def test_slower_comparator_narrows_its_band():
    fast = estimate(figures(), white(0.0), white(0.0), *comparator(4e-16, tau=10e-9), 27.0)["comparator_ff"]
    slow = estimate(figures(), white(0.0), white(0.0), *comparator(4e-16, tau=20e-9), 27.0)["comparator_ff"]
    assert fast / slow == pytest.approx(math.sqrt(2), rel=0.01)


# WORST PHASE

@pytest.mark.parametrize("caps, worst", [
    ((1.28e-12, 1.5e-12, 1.55e-12), 2),
    ((1.28e-12, 1.55e-12, 1.5e-12), 1),
    ((1.9e-12, 1.5e-12, 1.55e-12), 0),
])
def test_worst_phase_is_reported(caps, worst):
    terms = estimate(figures(caps), white(1.2e-25), white(1e-16), *comparator((19e-9) ** 2), 27.0)
    assert terms["worst_phase"] == worst
    assert terms["cap_noise_ff"] == pytest.approx(max(terms[f"total{k}_ff"] for k in range(3)))
    assert terms["cap_noise_ff"] == terms[f"total{worst}_ff"]
    for name in ("reset", "dac", "filter", "comparator"):
        assert terms[f"{name}_ff"] == terms[f"{name}{worst}_ff"]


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


def test_comparator_spectra_on_other_grids_fail():
    inoise, onoise, first_in, first_out = comparator(1e-16)
    with pytest.raises(SpectrumError, match="one frequency grid"):
        transfer(inoise, (FREQ[:-1], onoise[1][:-1]))
    coarse = FREQ[::2]
    with pytest.raises(SpectrumError, match="one frequency grid"):
        estimate(figures(), white(1e-25), white(0.0), inoise, onoise,
                 (coarse, first_in[1][::2]), (coarse, first_out[1][::2]), 27.0)


def test_comparator_input_spectrum_of_zeros_fails():
    _, onoise, _, _ = comparator(1e-16)
    with pytest.raises(SpectrumError, match="zeros"):
        transfer(white(0.0), onoise)


def test_missing_phase_capacitance_fails():
    partial = figures()
    del partial["cphase2"]
    with pytest.raises(KeyError):
        estimate(partial, white(1.2e-25), white(0.0), *comparator(1e-16), 27.0)


def run_folder(folder):
    """A noise run's log and the spectra it names, in memory; the caller writes the spectra."""
    log = "\n".join(f"{name} = {value}" for name, value in figures().items())
    (folder / "run.log").write_text(log + "\n")
    spectra = dict(zip(("comparator_inoise.txt", "comparator_onoise.txt", "first_inoise.txt", "first_onoise.txt"),
                       comparator(1e-16)))
    spectra.update({"charge_noise.txt": white(1e-25), "vbp_noise.txt": white(1e-16)})
    return spectra


@pytest.mark.parametrize("left_out", ["comparator_onoise.txt", "first_inoise.txt", "first_onoise.txt"])
def test_run_without_a_comparator_spectrum_fails(tmp_path, monkeypatch, capsys, left_out):
    from capmeter import noise_post

    spectra = run_folder(tmp_path)
    for name, (freq, psd) in spectra.items():
        if name != left_out:
            np.savetxt(tmp_path / name, np.column_stack([freq, psd]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise_post.main() == 1
    assert f"{left_out} is missing" in capsys.readouterr().err
    np.savetxt(tmp_path / left_out, np.column_stack(spectra[left_out]))
    assert noise_post.main() == 0
    assert "comparator_decision_uv = " in capsys.readouterr().out


def test_run_with_a_garbled_comparator_spectrum_fails(tmp_path, monkeypatch, capsys):
    from capmeter import noise_post

    spectra = run_folder(tmp_path)
    for name, (freq, psd) in spectra.items():
        np.savetxt(tmp_path / name, np.column_stack([freq, psd]))
    (tmp_path / "first_onoise.txt").write_text("1e4 1e-16\n2e4 nan\n" * 10)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise_post.main() == 1
    assert "first_onoise.txt" in capsys.readouterr().err


# DECISION NODE'S LAG

def test_decision_lag_is_the_steady_slope_over_the_crossing_slope():
    assert decision_lag(40.0, 0.5e6, 10e6) == pytest.approx(2.0)
    assert decision_lag(40.0, 0.5e6, 40e6) == pytest.approx(0.5)


@pytest.mark.parametrize("values", [(0.0, 1e6, 1e6), (3.0, -1e6, 1e6), (3.0, 1e6, 0.0)])
def test_decision_lag_refuses_non_positive_values(values):
    with pytest.raises(ValueError, match="positive"):
        decision_lag(*values)


def test_lag_scales_the_decision_share_alone():
    spectra = comparator((19e-9) ** 2, first=(10e-9) ** 2)
    steady = estimate(figures(), white(0.0), white(0.0), *spectra, 27.0)
    late = estimate(figures(lag=1.5), white(0.0), white(0.0), *spectra, 27.0)
    assert late["decision_lag1"] == pytest.approx(1.5)
    first, decision = steady["comparator_first_uv"], steady["comparator_decision_uv"]
    assert late["comparator_uv"] == pytest.approx(math.hypot(first, 1.5 * decision), rel=1e-6)
    assert late["comparator1_ff"] / steady["comparator1_ff"] == pytest.approx(
        math.hypot(first, 1.5 * decision) / math.hypot(first, decision), rel=1e-6)
    assert late["comparator_linear_uv"] == pytest.approx(steady["comparator_uv"], rel=1e-5)


def test_missing_crossing_slope_fails():
    partial = figures()
    del partial["out2_slope2_v_us"]
    with pytest.raises(KeyError):
        estimate(partial, white(0.0), white(0.0), *comparator(1e-16), 27.0)
