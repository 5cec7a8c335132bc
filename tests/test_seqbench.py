import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def copy_tree(folder):
    for part in ("rtl", "tests/faults"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


def run(folder, top, figure):
    work = folder / "work"
    work.mkdir(exist_ok=True)
    return subprocess.run(["bash", str(folder / "rtl/bench/run.sh"), top, figure], capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(work)}, timeout=120)


def test_sequencer_passes_its_bench(tmp_path):
    result = run(copy_tree(tmp_path), "sequencer_tb", "failures")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "failures = 0"


def test_planted_fault_fails_the_bench(tmp_path):
    folder = copy_tree(tmp_path)
    subprocess.run(["patch", "-p1", "-i", "tests/faults/err_on_stuck_stop.patch"], cwd=folder, check=True,
                   capture_output=True)
    result = run(folder, "sequencer_tb", "failures")
    assert result.returncode == 0, result.stderr
    failures = int(result.stdout.splitlines()[-1].removeprefix("failures = "))
    assert failures > 0
    assert "STOP high at START" in result.stderr


def test_reset_leaves_no_unknown_output(tmp_path):
    result = run(copy_tree(tmp_path), "reset_tb", "unknown_outputs")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "unknown_outputs = 0"


def test_broken_testbench_is_no_pass(tmp_path):
    folder = copy_tree(tmp_path)
    bench = folder / "rtl/bench/sequencer_tb.sv"
    bench.write_text(bench.read_text()[:2000])
    result = run(folder, "sequencer_tb", "failures")
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_missing_figure_is_no_pass(tmp_path):
    result = run(copy_tree(tmp_path), "reset_tb", "failures")
    assert result.returncode != 0
