import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet
from capmeter.model import Parameters, predict
from figures import RunFolderError, read_values

CASES = ROOT / "tests" / "cases" / "model"
CX0 = 500e-15


@pytest.fixture
def ideal():
    return Parameters.load(CASES / "ideal.json")


def shares(rows, step):
    return {name: values[step] for name, values in rows.items()}


def test_ideal_parameters_leave_only_the_capacitance_term(ideal):
    rows = datasheet.budget(ideal, CX0)
    for step in (0, 1):
        for name, value in shares(rows, step).items():
            if name not in ("phase capacitances", "model total"):
                assert abs(value) < 1e-20, name


def test_terms_add_up_to_the_model(ideal):
    point = replace(ideal, ron=(400.0, 400.0, 400.0), q_start=(-6e-15, -6e-15, -6e-15), conductance=-2e-11)
    rows = datasheet.budget(point, CX0)
    for step in (0, 1):
        parts = shares(rows, step)
        total = sum(value for name, value in parts.items() if name != "model total")
        assert total == pytest.approx(parts["model total"], abs=1e-20)


def test_lag_share_has_the_hand_sign_and_size(ideal):
    # At +100 fF phase 2 carries 100 fF more far net than phase 1, so its lag is the longer and dC reads low.
    point = replace(ideal, ron=(1000.0, 1000.0, 1000.0))
    lag = datasheet.budget(point, CX0)["select switch lag"][1]
    assert lag < 0
    cx = CX0 + 100e-15
    cap2 = ideal.cap[2] + 100e-15 - 50e-15
    c_far2 = ideal.c_far[2] + 50e-15
    slope_time = ideal.v_th / ideal.current
    lag_times = [-1000.0 * c_far**2 / cap for c_far, cap in zip((ideal.c_far[0], ideal.c_far[1], c_far2),
                                                                (ideal.cap[0], ideal.cap[1], cap2))]
    span = (ideal.cap[1] - ideal.cap[0]) * slope_time
    hand = ideal.cref * (lag_times[2] - lag_times[1]) / span
    assert lag == pytest.approx(hand, rel=0.05)
    assert predict(point).dc != predict(ideal).dc


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(RunFolderError, match="values.csv"):
        read_values(tmp_path)


def test_garbled_value_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nnoise,tt,abc,fF,schematic\n")
    with pytest.raises(RunFolderError, match="unreadable"):
        read_values(tmp_path)
