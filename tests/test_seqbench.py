import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def copy_tree(folder):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    return folder


def run(folder, top, figure):
    work = folder / "work"
    work.mkdir(exist_ok=True)
    return subprocess.run(["bash", str(folder / "rtl/bench/run.sh"), top, figure], capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(work)}, timeout=120)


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
