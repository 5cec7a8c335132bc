import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings_table", ROOT / "crossings" / "table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

MAX_ROW = {"name": "noise", "max": 1.5, "only": None}
TT_ROW = {"name": "supply_current", "max": 45, "only": ["tt"]}
STRETCH_ROW = {"name": "noise_stretch", "max": 0.7, "only": None, "stretch": True}


def ran(figures):
    run = table.Run("a_noise", "a", "noise", "signoff sim")
    run.state = "ran"
    run.figures = figures
    return run


def test_value_within_its_row_is_unmarked():
    assert table.judge(ran({}), [MAX_ROW], [1.4]) == ""


@pytest.mark.parametrize("values", [[1.6, 1.2], [1.2, 1.6]])
def test_any_value_outside_is_missed_in_either_order(values):
    assert table.judge(ran({}), [MAX_ROW], values) == "missed"


def test_row_at_fewer_corners_and_stretch_row_gate_nothing():
    assert table.judge(ran({}), [TT_ROW], [52.0]) == "outside tt row"
    assert table.judge(ran({}), [STRETCH_ROW], [1.2]) == "stretch missed"
    assert table.judge(ran({}), [STRETCH_ROW, MAX_ROW], [1.6]) == "missed"


def test_verdict_of_signoff_counts_too():
    run = ran({})
    run.verdicts["noise"] = "missed"
    assert table.judge(run, [MAX_ROW], [1.0]) == "missed"


def test_missing_figure_and_failed_run_are_never_blank():
    assert table.cell(ran({}), [MAX_ROW], "cap_noise_ff") == ("missing", "missing")
    failed = table.Run("a_noise", "a", "noise", "signoff sim", state="failed")
    assert table.cell(failed, [MAX_ROW], "cap_noise_ff") == ("run failed", "failed")
    assert table.cell(table.Run("a_noise", "a", "noise", ""), [MAX_ROW], "x")[0] == "not run"


def write_run(tmp_path, monkeypatch, summary, run_log="cap_noise_ff = 1.25\n", folders=1):
    logs, runs = tmp_path / "logs", tmp_path / "runs"
    logs.mkdir()
    monkeypatch.setattr(table, "LOGS", logs)
    monkeypatch.setattr(table, "RUNS", runs)
    (logs / "a_noise.cmd").write_text("signoff sim signoff/capmeter.toml noise --corner ff_hot\n")
    (logs / "a_noise.rc").write_text("0\n")
    (logs / "a_noise.log").write_text(summary)
    for index in range(folders):
        folder = runs / "a_noise" / "spec" / "noise" / f"ff_hot_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(run_log)
    return table.read_run("a_noise", "a", "noise")


def test_run_figures_are_read(tmp_path, monkeypatch):
    run = write_run(tmp_path, monkeypatch, "noise ff_hot vdd=1.08: cap_noise_ff=1.25\nrow noise, met: 1.25\n")
    assert run.state == "ran"
    assert run.figures["cap_noise_ff"] == [1.25]
    assert run.verdicts["noise"] == "met"


def test_garbled_or_ambiguous_run_fails(tmp_path, monkeypatch):
    run = write_run(tmp_path, monkeypatch, "Traceback (most recent call last)\n")
    assert run.state == "failed" and "no summary" in run.reason


def test_two_runs_of_one_bench_fail(tmp_path, monkeypatch):
    run = write_run(tmp_path, monkeypatch, "noise ff_hot: cap_noise_ff=1.25\n", folders=2)
    assert run.state == "failed" and "found 2" in run.reason
