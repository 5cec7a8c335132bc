import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from capmeter.model import (
    comparator_noise,
    ModelError,
    Parameters,
    at_code,
    at_step,
    crossing_time,
    dc_noise,
    delay,
    figures,
    lag,
    noise_terms,
    predict,
    terms,
    times,
)
from capmeter.noise_post import BOLTZMANN

CASES = Path(__file__).parent / "cases" / "model"


@pytest.fixture
def ideal():
    return Parameters.load(CASES / "ideal.json")


def with_delays(params, rule):
    return replace(params, delays=tuple(rule(slope) for slope in params.slopes))


# KNOWN ANSWERS

def test_ideal_parameters_give_the_exact_dc(ideal):
    assert predict(ideal).dc == pytest.approx(50e-15, rel=1e-9)
    assert times(ideal) == pytest.approx((300e-9, 450e-9, 465e-9), rel=1e-9)


def test_constant_delay_leaves_dc_unchanged(ideal):
    delayed = with_delays(ideal, lambda slope: 9e-9)
    assert times(delayed)[0] == pytest.approx(309e-9, rel=1e-9)
    assert predict(delayed).dc == pytest.approx(50e-15, rel=1e-9)


def test_slope_dependent_delay_moves_dc_by_the_hand_figure(ideal):
    # t_d = 9 ns - 5 ns ln(S / 1 V/us), so a slower ramp is later; by hand:
    # t2 - t1 = 15 ns + 5 ns ln(1.55/1.5) = 15.16395 ns, t1 - t0 = 150 ns + 5 ns ln(1.5) = 152.02733 ns
    delayed = with_delays(ideal, lambda slope: 9e-9 - 5e-9 * math.log(slope / 1e6))
    assert predict(delayed).dc * 1e15 == pytest.approx(500 * 15.16395 / 152.02733, abs=2e-4)
    assert predict(delayed).dc * 1e15 == pytest.approx(49.8726, abs=2e-4)


def test_doubled_current_leaves_dc_unchanged(ideal):
    charged = replace(ideal, q_start=(-6e-15, -9e-15, -9.3e-15))
    doubled = replace(charged, current=2e-6,
                      slopes=tuple(2 * slope for slope in ideal.slopes))
    assert times(doubled)[1] == pytest.approx(times(charged)[1] / 2, rel=1e-9)
    assert predict(doubled).dc == pytest.approx(predict(charged).dc, rel=1e-9)


def test_lag_is_ron_c_far_squared_over_c(ideal):
    lagging = replace(ideal, ron=(400.0, 400.0, 400.0))
    assert lag(lagging, 1) == pytest.approx(-400 * 0.6e-12**2 / 1.5e-12, rel=1e-12)
    assert crossing_time(lagging, 1) - crossing_time(ideal, 1) == pytest.approx(-96e-12, rel=1e-6)


def test_ron_twice_too_large_moves_dc_by_the_hand_figure(ideal):
    def hand_dc(ron):
        t0, t1, t2 = (c * 0.3 / 1e-6 - ron * far**2 / c
                      for c, far in ((1.0e-12, 0.1e-12), (1.5e-12, 0.6e-12), (1.55e-12, 0.65e-12)))
        return (t2 - t1) / (t1 - t0) * 500e-15

    right = replace(ideal, ron=(400.0,) * 3)
    wrong = replace(ideal, ron=(800.0,) * 3)
    moved = predict(wrong).dc - predict(right).dc
    assert moved == pytest.approx(hand_dc(800.0) - hand_dc(400.0), rel=1e-6)
    # by hand: 400 Ohm more lags t2 - t1 by 13.0 ps and t1 - t0 by 92 ps, so
    # dC moves by 500 fF x (-0.013/15 + 0.092/150) x 0.1, about -0.0128 fF
    assert moved * 1e15 == pytest.approx(-0.0128, abs=0.0003)


def test_charge_at_start_delays_every_phase(ideal):
    charged = replace(ideal, q_release=(-1e-15,) * 3, q_start=(-5e-15,) * 3)
    assert times(charged)[2] - times(ideal)[2] == pytest.approx(6e-9, rel=1e-9)
    assert predict(charged).dc == pytest.approx(predict(ideal).dc, rel=1e-9)


def test_output_conductance_shortens_the_ramp(ideal):
    leaky = replace(ideal, conductance=-1e-7)
    expected = 1.0e-12 / 1e-7 * math.log(1e-6 / (1e-6 - 0.3e-7))
    assert times(leaky)[0] == pytest.approx(expected, rel=1e-9)
    assert times(leaky)[0] > times(ideal)[0]


def test_another_code_and_step(ideal):
    assert times(at_code(ideal, 10))[0] == pytest.approx(600e-9, rel=1e-9)
    assert predict(at_step(ideal, 100e-15)).dc == pytest.approx(100e-15, rel=1e-9)
    with pytest.raises(ModelError, match="code 3"):
        at_code(ideal, 3)


# LEAKAGE

def test_equal_leakage_moves_every_time_and_cancels(ideal):
    # 1 nA into a 1 pF ramp of 0.3 V at 1 uA is 0.3 fC, so t0 comes 0.3 ns early
    leaky = replace(ideal, leak=(1e-9,) * 3)
    assert times(ideal)[0] - times(leaky)[0] == pytest.approx(0.3e-9, rel=1e-9)
    assert times(ideal)[2] - times(leaky)[2] == pytest.approx(0.465e-9, rel=1e-9)
    assert predict(leaky).dc == pytest.approx(predict(ideal).dc, rel=1e-9)


def test_leakage_of_the_cref_phase_moves_dc_by_the_hand_figure(ideal):
    # by hand: t1 comes 1.5 pF x 0.3 V x 1 nA / (1 uA)^2 = 0.45 ns early, so
    # dC = 500 fF x 15.45 / 149.55 = 51.655 fF, and 48.355 fF for a current out of RAMP
    into = replace(ideal, leak=(0.0, 1e-9, 0.0))
    out_of = replace(ideal, leak=(0.0, -1e-9, 0.0))
    assert predict(into).dc * 1e15 == pytest.approx(51.655, abs=1e-3)
    assert predict(out_of).dc * 1e15 == pytest.approx(48.355, abs=1e-3)
    assert terms(into, 1)["leak"] == pytest.approx(-0.45e-9, rel=1e-9)


def test_leakage_error_grows_as_one_over_the_current(ideal):
    # at half the current t1 comes 1.8 ns early: dC = 500 fF x 31.8 / 298.2 = 53.320 fF
    into = replace(ideal, leak=(0.0, 1e-9, 0.0))
    half = at_code(into, 10)
    assert predict(half).dc * 1e15 == pytest.approx(53.320, abs=1e-3)
    error = lambda params: predict(params).dc - 50e-15
    assert error(half) / error(into) == pytest.approx(2.0, rel=0.01)


def test_older_parameters_have_no_leakage(ideal):
    assert ideal.leak == (0.0, 0.0, 0.0)


# NOISE

def test_noise_terms_match_the_hand_budget(ideal):
    terms = noise_terms(ideal, 1)
    assert terms["reset"] == pytest.approx(math.sqrt(BOLTZMANN * 300.15 * 1.5e-12) / 0.3, rel=1e-9)
    assert terms["dac"] * 1e15 == pytest.approx(math.sqrt(1.2e-25 * 450e-9 / 2) / 0.3 * 1e15, rel=0.03)
    assert terms["filter"] == pytest.approx(0.0, abs=1e-21)
    # 19 nV/rtHz to out2 through poles at 15 and 5 ns, a band of 1/(4 x 20 ns) = 12.5 MHz
    assert terms["band"] == pytest.approx(12.5e6, rel=0.01)
    assert terms["comparator"] * 1e15 == pytest.approx(1.5e-12 * 19e-9 * math.sqrt(12.5e6) / 0.3 * 1e15, rel=0.01)
    assert terms["ramp"] ** 2 == pytest.approx(
        terms["reset"] ** 2 + terms["dac"] ** 2 + terms["filter"] ** 2 + terms["comparator"] ** 2)


def test_comparator_term_follows_the_transfer_to_out2_not_the_decision_time(ideal):
    slower = replace(ideal, decision_times=tuple(2 * value for value in ideal.decision_times))
    assert noise_terms(slower, 1)["comparator"] == pytest.approx(noise_terms(ideal, 1)["comparator"], rel=1e-12)
    narrow = replace(ideal, comparator_transfer=tuple(value / 4 if index else value
                                                      for index, value in enumerate(ideal.comparator_transfer)))
    assert noise_terms(narrow, 1)["comparator"] == pytest.approx(noise_terms(ideal, 1)["comparator"] / 2, rel=0.01)
    assert noise_terms(ideal, 2)["comparator"] / noise_terms(ideal, 1)["comparator"] == pytest.approx(1.55 / 1.5)


def test_comparator_parts_match_the_hand_figures(ideal):
    # out2: 19 nV/rtHz; first stage: 10 nV/rtHz, one pole at 15 ns
    result = figures(ideal)
    root_band = math.sqrt(12.5e6)
    assert result["noise_comparator_uv"] == pytest.approx(19e-3 * root_band, rel=0.01)
    assert result["noise_comparator_first_uv"] == pytest.approx(10e-3 * root_band, rel=0.01)
    assert result["noise_comparator_decision_uv"] == pytest.approx(math.sqrt(361 - 100) * 1e-3 * root_band, rel=0.01)
    assert result["noise_first_stage_uv"] == pytest.approx(10e-3 * math.sqrt(1 / 60e-9), rel=0.01)
    assert result["noise_first_stage_band_mhz"] == pytest.approx(1e3 / 60, rel=0.01)


def test_dc_noise_falls_with_the_root_of_n(ideal):
    single = dc_noise(ideal)
    assert dc_noise(ideal, 16) == pytest.approx(single / 4, rel=1e-12)
    # at dC = 50 fF the weights are 0.05, -1.05 and 1 of each ramp's own capacitance noise
    ramps = [noise_terms(ideal, phase)["ramp"] for phase in range(3)]
    hand = math.sqrt((0.05 * ramps[0]) ** 2 + (1.05 * ramps[1]) ** 2 + ramps[2] ** 2)
    assert single == pytest.approx(hand, rel=1e-6)


def test_figures_carry_every_term(ideal):
    result = figures(ideal)
    for name in ("model_t1_ns", "delay1_ns", "lag1_ns", "q1_mv", "cap1_ff", "ron1_ohm", "c_far1_ff",
                 "noise_reset1_ff", "noise_dac1_ff", "noise_filter1_ff", "noise_comparator1_ff",
                 "noise_ramp1_ff", "noise_dc_ff", "model_dc_ff", "leak1_na", "q_leak1_fc", "leak_time1_ns"):
        assert math.isfinite(result[name])
    assert result["model_t1_ns"] == pytest.approx(450.0, rel=1e-9)


# BAD INPUT

def test_missing_parameter_fails_by_name():
    with pytest.raises(ModelError, match="missing parameter.*ron"):
        Parameters.load(CASES / "missing_ron.json")


def test_garbled_parameter_fails_by_name():
    with pytest.raises(ModelError, match="'cap'.*1.5p"):
        Parameters.load(CASES / "garbled_cap.json")


def test_truncated_file_fails():
    with pytest.raises(ModelError, match="truncated.json"):
        Parameters.load(CASES / "truncated.json")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        Parameters.load(tmp_path / "none.json")


@pytest.mark.parametrize("name, value", [
    ("current", float("nan")), ("v_th", float("inf")), ("cref", -1e-15), ("ron", (400.0, 400.0)),
    ("code", 40), ("slopes", (1e6, 0.5e6, 2e6, 3e6, 4e6, 5e6)), ("delays", (1e-9,) * 5),
    ("comparator_transfer", (1.0,) * 60), ("comparator_transfer", (2.0,) + (1.0,) * 60),
    ("comparator_transfer", (1.0, -0.5) + (1.0,) * 59), ("first_stage_transfer", (0.5,) * 61),
    ("first_stage_psd", (1e-16,) * 60), ("first_stage_gain", 0.0), ("comparator_gain", -50.0),
    ("leak", (1e-9, 1e-9)), ("leak", ("1n", 0.0, 0.0)), ("leak", (float("nan"), 0.0, 0.0)),
])
def test_bad_values_fail(name, value):
    data = json.loads((CASES / "ideal.json").read_text())
    data[name] = value
    with pytest.raises(ModelError):
        Parameters.from_dict(data)


def test_unknown_parameter_fails():
    data = json.loads((CASES / "ideal.json").read_text())
    data["ron_typo"] = 1.0
    with pytest.raises(ModelError, match="unknown parameter.*ron_typo"):
        Parameters.from_dict(data)


def test_slope_outside_the_characterised_range_is_refused(ideal):
    with pytest.raises(ModelError, match="outside the characterised"):
        delay(ideal, 2.0e6)
    with pytest.raises(ModelError, match="outside the characterised"):
        times(replace(ideal, current=0.04e-6))
    with pytest.raises(ModelError, match="outside the characterised"):
        times(replace(ideal, current=3e-6))


def test_saved_parameters_read_back(ideal, tmp_path):
    ideal.save(tmp_path / "parameters.json")
    assert Parameters.load(tmp_path / "parameters.json") == ideal


def test_decision_lag_scales_the_decision_share(ideal):
    # out2 crossing at half the slope its gain gives: the decision stage's share doubles
    late = replace(ideal, decision_slopes=tuple(value / 2 for value in ideal.decision_slopes))
    parts = comparator_noise(ideal)
    assert noise_terms(ideal, 1)["decision_lag"] == pytest.approx(1.0)
    assert noise_terms(late, 1)["decision_lag"] == pytest.approx(2.0)
    expected = math.sqrt(parts["first"] + 4 * parts["decision"]) / math.sqrt(parts["first"] + parts["decision"])
    assert noise_terms(late, 1)["comparator"] / noise_terms(ideal, 1)["comparator"] == pytest.approx(expected, rel=1e-9)


def test_decision_slopes_must_match_the_slopes(ideal):
    with pytest.raises(ModelError, match="decision_slopes"):
        replace(ideal, decision_slopes=ideal.decision_slopes[:-1])
