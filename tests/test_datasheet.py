import json
import shutil
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet
from capmeter import mismatch
from capmeter.model import Parameters, predict
from figures import CORNERS, RunFolderError, read_values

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


# MISMATCH DRAWS

def mismatch_values(minus, plus, corner="tt"):
    rows = [("dc_error_mismatch", corner, f"{corner} cx_step=-50f sample {seed}", value) for seed, value in enumerate(minus, 1)]
    rows += [("dc_error_mismatch", corner, f"{corner} cx_step=50f sample {seed}", value) for seed, value in enumerate(plus, 1)]
    return rows


STEPS = [("cx_step=-50f",), ("cx_step=50f",)]


def test_ci_sigma_is_taken_over_the_draws_at_each_step():
    # Pooled, the ten values would spread about 1.05 fF, far beyond either step's own spread.
    minus, plus = [1.1, 0.9, 1.0, 1.2, 0.8], [-1.1, -0.9, -1.0, -1.3, -0.7]
    found = datasheet.ci_draws(mismatch_values(minus, plus), "dc_error_mismatch", "tt", STEPS)
    assert found[("cx_step=-50f",)]["draws"] == 5
    assert found[("cx_step=-50f",)]["sigma_ff"] == pytest.approx(0.15811, abs=1e-4)
    assert found[("cx_step=50f",)]["sigma_ff"] == pytest.approx(0.22361, abs=1e-4)
    assert datasheet.mismatch_worst({"mismatch": found}) == pytest.approx(-1.3)


def test_ci_draws_fail_without_a_step_or_with_unequal_counts():
    with pytest.raises(RunFolderError, match="no dc_error_mismatch draws at tt cx_step=50f"):
        datasheet.ci_draws(mismatch_values([0.1, 0.2], []), "dc_error_mismatch", "tt", STEPS)
    with pytest.raises(RunFolderError, match="draws at its points"):
        datasheet.ci_draws(mismatch_values([0.1, 0.2, 0.3], [0.1, 0.2]), "dc_error_mismatch", "tt", STEPS)
    with pytest.raises(RunFolderError, match="no mismatch sample"):
        datasheet.ci_draws([("dc_error_mismatch", "tt", "tt cx_step=50f", 0.1)], "dc_error_mismatch", "tt", STEPS)


def test_missing_or_short_mismatch_summary_fails(tmp_path):
    with pytest.raises(RunFolderError, match="make mismatch writes it"):
        datasheet.read_draws(tmp_path / "summary.json")
    path = tmp_path / "summary.json"
    path.write_text(json.dumps({"points": {"tt": {}}}))
    with pytest.raises(RunFolderError, match="point tt lacks"):
        datasheet.read_draws(path)
    path.write_text("{ not json")
    with pytest.raises(RunFolderError, match="no mismatch summary"):
        datasheet.read_draws(path)


# WHOLE DATASHEET ON A HAND-MADE RUN FOLDER

def write_log(folder, figures, name="post.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))


def fake_run(root):
    """A signoff run folder, the model's corner runs and a sweep with every figure the datasheet reads."""
    run, runs = root / "run", root / "runs"
    params = json.loads((CASES / "ideal.json").read_text())
    values = []
    for corner in CORNERS:
        for step, error in (("-50f", 0.30), ("0", 0.25), ("50f", 0.20)):
            values.append(("dc_error", f"{corner} cx_step={step}", error))
            write_log(run / "spec" / "frontend" / f"{corner}_cx_step_{step}",
                      {"t0_ns": 412.9, "t1_ns": 563.0, "t2_ns": 578.2, "cref_ff": 500.0, "dc_error_ff": error})
        for seed, (minus, plus) in enumerate(zip([0.1, 0.5, -0.3, 0.2, 0.0], [0.2, 0.6, -0.4, 0.1, 0.0]), 1):
            values.append(("dc_error_mismatch", f"{corner} cx_step=-50f sample {seed}", minus))
            values.append(("dc_error_mismatch", f"{corner} cx_step=50f sample {seed}", plus))
        values += [("noise", corner, 1.2), ("cmp_delay_change", corner, 1.7), ("bias_startup", corner, 20.0)]
        values += [("dnl", f"{corner} sample 1", 0.08), ("inl", f"{corner} sample 1", 0.04)]
        write_log(run / "spec" / "noise" / corner,
                  {"reset_ff": 0.3, "dac_ff": 0.8, "filter_ff": 0.3, "comparator_ff": 0.8, "cap_noise_ff": 1.2})
        for sample in (1, 2):
            write_log(run / "spec" / "dac" / f"{corner}_sample_{sample}",
                      {f"dac_code{code}": code * 50e-9 * (1 + 0.001 * sample * (code % 3)) for code in range(32)}, "run.log")
        folder = runs / corner / "spec" / "modelblocks" / f"{corner}_cx_step_50f"
        folder.mkdir(parents=True)
        (folder / "model_parameters.json").write_text(json.dumps(dict(params, corner=corner)))
    for seed, value in enumerate([0.4, -0.2, 1.1, 0.3, -0.5], 1):
        values.append(("dc_error_mismatch_low_supply", f"ff_hot cx_step=50f vdd=1.08 sample {seed}", value))
    values += [("supply_current", "tt", 31.0), ("model_agreement", "tt cx_step=50f", -0.41)]
    values += [(row, "tt", 1.0) for _, _, row, _ in datasheet.SEQUENCER_ROWS]

    write_log(run / "spec" / "supply" / "tt_cx_step_0", {name: 10.0 for name in datasheet.SUPPLY_PARTS}, "command.log")
    model = run / "spec" / "model" / "tt_cx_step_50f"
    write_log(model, {"agreement_ff": -0.41, "t0_error_ns": -0.4, "t1_error_ns": 0.04, "t2_error_ns": -0.04,
                      "t0_ns": 412.9, "t1_ns": 563.0, "t2_ns": 578.2}, "command.log")
    (model / "model_parameters.json").write_text(json.dumps(params))
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},fF,schematic\n" for row, where, value in values))

    sweep = root / "sweep.csv"
    sweep.write_text("# hand-made sweep\ncorner,code,step_ff,dc_error_ff\n" + "".join(
        f"{corner},20,{step},{0.001 * step}\n" for corner in CORNERS for step in (-100, 0, 100)))
    return run, runs, sweep


def test_datasheet_from_a_hand_made_run(tmp_path):
    run, runs, sweep = fake_run(tmp_path)
    records = tmp_path / "records"
    shutil.copytree(ROOT / "tests" / "cases" / "mismatch" / "records", records)
    mismatch.report(records, 3, tmp_path / "mismatch.rst")
    doc = tmp_path / "doc"
    status = datasheet.main(["--run", str(run), "--runs", str(runs), "--sweep", str(sweep), "--doc", str(doc),
                             "--label", "hand-made run", "--sweep-label", "hand-made sweep",
                             "--mismatch", str(records / mismatch.SUMMARY), "--mismatch-label", "hand-made draws"])
    assert status == 0
    text = (doc / "datasheet.rst").read_text()
    assert text.startswith(".. Generated by doc/datasheet.py from the hand-made run, hand-made sweep and hand-made draws")
    assert "never on RAMP" in text
    assert "loaded by the routing to the MEMS" in text
    # 5 draws a step, sigma 0.2915 at -50 fF and 0.3606 at +50 fF
    assert "0.292 / 0.361" in text
    # tt: systematic 0.30 + 0.41 (model at 100 fF plus its residual) = 0.51, spread 3 x 0.176 = 0.53
    assert "0.53 (3 draws)" in text
    assert "1.04" in text
    # ff_hot takes its spread from the draws at 1.08 V, 3 x 1.874
    assert "5.62 (3 draws at 1.08 V)" in text
    # ss_cold has no draws of make mismatch, so its spread is three times the larger CI deviation
    assert "1.08 (5 draws, CI)" in text
    for name in ("mismatch", "dc_error", "noise_terms", "dac_linearity", "ramps_tt", "model_check"):
        assert (doc / "figures" / f"{name}.png").exists()
