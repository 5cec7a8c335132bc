import json
import shutil
from pathlib import Path

import pytest

from capmeter import mismatch
from capmeter.mismatch import MismatchError, by_point, collect, expect_samples, parse_where, summarise

CASES = Path(__file__).parent / "cases" / "mismatch"


def point_of(draws):
    points = by_point(draws)
    assert len(points) == 1
    return next(iter(points.values()))


# KNOWN ANSWERS

def test_known_mean_and_sigma():
    draws = collect(CASES / "known", "mismatch_tt", "mismatchtt")
    expect_samples(draws, 4)
    stats = summarise(point_of(draws))
    assert stats["draws"] == 4
    assert stats["mean_ff"] == pytest.approx(0.35, abs=1e-9)
    # sample deviation over N - 1; over N it would read 0.5172
    assert stats["sigma_ff"] == pytest.approx(0.59722, abs=1e-4)
    assert stats["worst_ff"] == pytest.approx(1.0)
    assert stats["worst_seed"] == 4


@pytest.mark.parametrize("seeds, worst, seed", [
    ({1: 0.4, 2: -1.2, 3: 0.9}, -1.2, 2),
    ({1: -1.2, 2: 0.4, 3: 0.9}, -1.2, 1),
    ({1: 0.9, 2: 0.4, 3: -1.2}, -1.2, 3),
    ({1: -0.9, 2: 1.2, 3: 0.4}, 1.2, 2),
    ({1: 1.2, 2: -0.9, 3: 0.4}, 1.2, 1),
])
def test_worst_keeps_its_sign_in_any_order(seeds, worst, seed):
    stats = summarise(seeds)
    assert stats["worst_ff"] == worst
    assert stats["worst_seed"] == seed


def test_a_seed_at_two_steps_is_one_draw_at_each():
    draws = collect(CASES / "two_steps", "dc_error_mismatch", "frontend")
    expect_samples(draws, 3)
    points = by_point(draws)
    assert len({draw.seed for draw in draws}) == 3
    assert set(points) == {("ff_hot", frozenset({"cx_step=-50f"})), ("ff_hot", frozenset({"cx_step=50f"}))}
    low = summarise(points[("ff_hot", frozenset({"cx_step=-50f"}))])
    high = summarise(points[("ff_hot", frozenset({"cx_step=50f"}))])
    assert low["draws"] == high["draws"] == 3
    assert low["sigma_ff"] == pytest.approx(0.94516, abs=1e-4)
    assert high["sigma_ff"] == pytest.approx(1.13578, abs=1e-4)
    assert high["worst_ff"] == pytest.approx(-1.5)


def test_a_seed_twice_at_one_point_fails():
    draws = collect(CASES / "two_steps", "dc_error_mismatch", "frontend")
    draws[0].where = parse_where("ff_hot cx_step=50f sample 1")
    with pytest.raises(MismatchError, match="seed 1 appears twice"):
        by_point(draws)


def test_where():
    where = parse_where("ff_hot cx_step=50f vdd=1.08 sample 12")
    assert (where.corner, where.conditions, where.sample) == ("ff_hot", frozenset({"cx_step=50f", "vdd=1.08"}), 12)
    assert where.folder() == "ff_hot_cx_step_50f_vdd_1.08_sample_12"
    assert parse_where("tt cx_step=0").sample is None
    with pytest.raises(MismatchError, match="garbled"):
        parse_where("tt cx_step=50f sample x")


# BROKEN RUNS

def test_missing_draw_fails():
    draws = collect(CASES / "missing_draw", "mismatch_tt", "mismatchtt")
    with pytest.raises(MismatchError, match=r"draws \[3\] missing"):
        expect_samples(draws, 4)


@pytest.mark.parametrize("case, message", [
    ("missing_figure", "lacks dc_error_ff"),
    ("void", "voided"),
    ("garbled", "garbled line"),
])
def test_broken_run_fails(case, message):
    with pytest.raises(MismatchError, match=message):
        collect(CASES / case, "mismatch_tt", "mismatchtt")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(MismatchError, match="values.csv is missing"):
        collect(tmp_path, "mismatch_tt", "mismatchtt")


def test_garbled_value_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "known", run)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("0.6000", "0.6.000"))
    with pytest.raises(MismatchError, match="unreadable value"):
        collect(run, "mismatch_tt", "mismatchtt")


def test_figure_that_disagrees_with_signoff_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "known", run)
    path = run / "spec" / "mismatchtt" / "tt_cx_step_50f_sample_2" / "post.log"
    path.write_text(path.read_text().replace("0.6000", "-0.6000"))
    with pytest.raises(MismatchError, match="values.csv holds 0.6"):
        collect(run, "mismatch_tt", "mismatchtt")


def test_run_without_seed_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "known", run)
    path = run / "spec" / "mismatchtt" / "tt_cx_step_50f_sample_1" / "run.sp"
    path.write_text(path.read_text().replace(".option seed=1 ", ".option "))
    with pytest.raises(MismatchError, match="0 seeds"):
        collect(run, "mismatch_tt", "mismatchtt")


# REPORT OF MAKE MISMATCH

def report(tmp_path, records):
    page = tmp_path / "mismatch.rst"
    status = mismatch.report(records, 3, page)
    summary = records / mismatch.SUMMARY
    return status, page.read_text(), json.loads(summary.read_text()) if summary.exists() else None


def test_report_records_every_draw_and_the_runs(tmp_path):
    records = tmp_path / "records"
    shutil.copytree(CASES / "records", records)
    status, page, summary = report(tmp_path, records)
    assert status == 1  # the ff point's targets are missed
    tt, ff = summary["points"]["tt"], summary["points"]["ff_hot_1v08"]
    assert tt["draws"] == ff["draws"] == 3
    assert ff["values_ff"] == {"1": 2.4924, "2": -1.2539, "3": 0.5242}
    assert tt["mean_ff"] == pytest.approx(0.2725333, abs=1e-6)
    assert ff["sigma_ff"] == pytest.approx(1.8739537, abs=1e-6)
    assert ff["worst_ff"] == pytest.approx(2.4924) and ff["worst_seed"] == 1
    assert ff["cpu_s_per_draw"] == pytest.approx((320.35 + 2.18) / 3)
    assert tt["array"] == "extracted"
    assert ff["commit"] == "85e06c0"
    assert page.startswith(".. Generated by capmeter/mismatch.py")
    assert "--corner ff_hot --at vdd=1.08 --at cx_step=50f --samples 3" in page
    assert "-1.2539" in page
    assert "None. Every draw ran" in page


def test_report_with_a_failed_run_keeps_it_and_writes_no_summary(tmp_path):
    records = tmp_path / "records"
    shutil.copytree(CASES / "records", records)
    shutil.rmtree(records / "tt" / "spec" / "mismatchtt" / "tt_cx_step_50f_sample_2")
    values = records / "tt" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True) if "sample 2" not in line))
    with (records / "tt.log").open("a") as log:
        log.write("mismatchtt tt cx_step=50f mismatch: 1 of 3 runs failed: timed out after 10 minutes\n")
    (records / mismatch.SUMMARY).write_text("{}")
    status, page, summary = report(tmp_path, records)
    assert status == 1
    assert summary is None
    assert "timed out after 10 minutes" in page
    assert "draws [2] missing" in page


def test_report_without_a_verdict_fails(tmp_path):
    records = tmp_path / "records"
    shutil.copytree(CASES / "records", records)
    log = records / "tt.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True) if "_sigma" not in line))
    status, page, summary = report(tmp_path, records)
    assert status == 1
    assert summary is None
    assert "no verdict on mismatch_tt_sigma" in page


def test_report_with_a_point_never_run_fails(tmp_path):
    records = tmp_path / "records"
    shutil.copytree(CASES / "records", records)
    for path in records.glob("ff_hot_1v08*"):
        shutil.rmtree(path) if path.is_dir() else path.unlink()
    status, page, summary = report(tmp_path, records)
    assert status == 1
    assert summary is None
    assert "ff_hot_1v08.cmd is missing" in page
