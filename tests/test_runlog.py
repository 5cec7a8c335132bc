import re

import pytest

from capmeter.frontend_post import NEEDED, SequenceError, evaluate
from capmeter.recover import RecordError
from capmeter.runlog import RunLogError, read_figures, run_figures

LOG = """
No. of Data Rows : 1
start_rise0         =  1.002000e-06
idd_ua = 2.7000000000e+01
weird line = = 3
"""


def test_reads_name_equals_number():
    figures = read_figures(LOG)
    assert figures["start_rise0"] == pytest.approx(1.002e-6)
    assert figures["idd_ua"] == 27.0
    assert "weird" not in figures


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(RunLogError, match="missing"):
        run_figures(["idd_ua"], tmp_path)


def test_missing_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    with pytest.raises(RunLogError, match="lacks stop_rise0"):
        run_figures(["idd_ua", "stop_rise0"], tmp_path)


def frontend_figures(stop_high=0.0):
    figures = {name: 0.0 for name in NEEDED}
    for k, crossing in enumerate((300e-9, 450e-9, 465e-9)):
        figures[f"start_rise{k}"] = 1e-6 + 3e-6 * k
        figures[f"stop_rise{k}"] = 1e-6 + 3e-6 * k + crossing
        figures[f"crossing{k}"] = crossing
    figures["stop_at_start1"] = stop_high
    figures.update(cref_f=500e-15, cx_f=550e-15, done_end=1.2, err_end=0.0)
    return figures


def test_frontend_error_is_recovered_less_true():
    results = evaluate(frontend_figures(), 1.2)
    assert results["dc_ff"] == pytest.approx(50.0)
    assert results["dc_true_ff"] == pytest.approx(50.0)
    assert results["dc_error_ff"] == pytest.approx(0.0, abs=1e-9)


def test_frontend_error_keeps_its_sign():
    figures = frontend_figures()
    figures["cx_f"] = 560e-15
    assert evaluate(figures, 1.2)["dc_error_ff"] == pytest.approx(-10.0)
    figures["cx_f"] = 540e-15
    assert evaluate(figures, 1.2)["dc_error_ff"] == pytest.approx(10.0)


def test_interval_is_taken_from_the_crossing_figure():
    figures = frontend_figures()
    figures["crossing2"] += 0.3e-9
    figures["stop_rise2"] += 0.3e-9
    assert evaluate(figures, 1.2)["t2_ns"] == pytest.approx(465.3)


def test_interval_that_misses_its_stop_edge_fails():
    figures = frontend_figures()
    figures["crossing1"] = figures["crossing2"]
    with pytest.raises(RecordError, match="phase 1"):
        evaluate(figures, 1.2)


def test_stop_high_at_start_fails():
    with pytest.raises(RecordError, match="STOP is high"):
        evaluate(frontend_figures(stop_high=1.1), 1.2)


def test_unfinished_sequence_fails():
    figures = frontend_figures()
    figures["done_end"] = 0.0
    with pytest.raises(SequenceError, match="DONE is low"):
        evaluate(figures, 1.2)


def test_sequencer_error_fails():
    figures = frontend_figures()
    figures["err_end"] = 1.2
    with pytest.raises(SequenceError, match="ERR high"):
        evaluate(figures, 1.2)


def test_frontend_post_reads_a_run_log(tmp_path, monkeypatch, capsys):
    from capmeter import frontend_post

    text = "\n".join(f"{name} = {value!r}" for name, value in frontend_figures().items())
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert frontend_post.main() == 0
    out = capsys.readouterr().out
    assert "dc_ff = 50.0000" in out
    assert re.search(r"^dc_error_ff = -?0\.0000$", out, re.M)


def test_frontend_post_fails_without_its_inputs(tmp_path, monkeypatch):
    from capmeter import frontend_post

    (tmp_path / "run.log").write_text("start_rise0 = 1e-6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert frontend_post.main() == 1
    monkeypatch.delenv("SIGNOFF_VDD")
    assert frontend_post.main() == 1


def test_frontend_post_fails_an_unfinished_sequence(tmp_path, monkeypatch, capsys):
    from capmeter import frontend_post

    figures = frontend_figures() | {"done_end": 0.0}
    (tmp_path / "run.log").write_text("\n".join(f"{name} = {value!r}" for name, value in figures.items()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert frontend_post.main() == 1
    assert "did not finish" in capsys.readouterr().err
