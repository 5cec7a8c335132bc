import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from capmeter.model import Parameters, noise_terms
from capmeter.model_bench import ROOT
from capmeter.noise_check import (
    SOURCE_STEP,
    NetlistError,
    decision_level,
    decision_variance,
    input_level,
    noisy_copy,
    source_sigma,
    spread,
    spread_interval,
    verdict,
)

CASES = ROOT / "tests" / "cases" / "model"
NETLISTS = ROOT / "tests" / "cases" / "noise_check"
FREQ = np.geomspace(10e3, 10e9, 601)
DECK = ROOT / "benches" / "model" / "comparator_noise.sp"


def noise_source_line():
    lines = [line for line in DECK.read_text().splitlines() if re.match(r"vnoise\s", line, re.IGNORECASE)]
    assert len(lines) == 1, f"{DECK} should hold one vnoise source"
    return lines[0]


# SOURCE LEVEL

def test_source_sigma_gives_the_white_level():
    sigma = source_sigma((19e-9) ** 2)
    assert SOURCE_STEP == pytest.approx(0.2e-9)
    assert sigma == pytest.approx(19e-9 / math.sqrt(0.4e-9), rel=1e-12)
    assert 2 * sigma**2 * SOURCE_STEP == pytest.approx((19e-9) ** 2)


def test_input_level_is_the_first_stage_alone():
    # 10 nV/rtHz through the first stage's own pole at 15 ns
    level, band = input_level(Parameters.load(CASES / "ideal.json"))
    assert math.sqrt(level) == pytest.approx(10e-9, rel=1e-3)
    assert band == pytest.approx(1 / (4 * 15e-9), rel=0.01)


def decision_power(gain=50 / 1.4, tau=5e-9):
    return FREQ, gain**2 / (1 + (2 * np.pi * FREQ * tau) ** 2)


def test_decision_level_gives_the_decision_share_at_out2():
    # (19^2 - 10^2) nV^2/Hz at the input over 12.5 MHz, times 50^2 at out2, then back through
    # the source's path of 50/1.4 with one pole at 5 ns (50 MHz): 1.4^2 x 261 / 4 nV^2/Hz
    params = Parameters.load(CASES / "ideal.json")
    assert decision_variance(params) == pytest.approx(261e-18 * 12.5e6 * 2500, rel=0.01)
    level, band = decision_level(params, *decision_power())
    assert band == pytest.approx(50e6, rel=0.02)
    assert level == pytest.approx(1.96 * 261e-18 / 4, rel=0.03)
    # the two sources together give the estimate's comparator term at out2, referred to the input
    first, first_band = input_level(params)
    injected = first * 12.5e6 + level * band * (50 / 1.4) ** 2 / 2500
    term = params.cap[1] * math.sqrt(injected) / params.v_th
    assert term == pytest.approx(noise_terms(params, 1)["comparator"], rel=0.03)


def test_decision_level_falls_with_a_wider_source_path():
    params = Parameters.load(CASES / "ideal.json")
    narrow, _ = decision_level(params, *decision_power(tau=5e-9))
    wide, _ = decision_level(params, *decision_power(tau=2.5e-9))
    assert narrow / wide == pytest.approx(2.0, rel=0.03)


def test_missing_decision_transfer_fails():
    params = Parameters.load(CASES / "ideal.json")
    with pytest.raises(ValueError, match="missing or empty"):
        decision_level(params, FREQ[:5], np.ones(5))
    with pytest.raises(ValueError, match="missing or empty"):
        decision_level(params, FREQ, np.zeros_like(FREQ))


# NOISY COPY OF THE COMPARATOR

def test_noisy_copy_puts_a_source_in_the_gate_of_xdown():
    copy = noisy_copy((NETLISTS / "cells.spice").read_text())
    assert copy == (NETLISTS / "comparator_noisy.spice").read_text().splitlines()


def test_noisy_copy_without_xdown_fails():
    with pytest.raises(NetlistError, match="0 instances named xdown"):
        noisy_copy((NETLISTS / "no_xdown.spice").read_text())


def test_noisy_copy_without_the_comparator_fails():
    text = (NETLISTS / "cells.spice").read_text().replace("comparator", "latch")
    with pytest.raises(NetlistError, match="no subcircuit comparator"):
        noisy_copy(text)
    with pytest.raises(NetlistError, match="no .ends"):
        noisy_copy((NETLISTS / "cells.spice").read_text().replace(".ends comparator", ""))


def test_noisy_copy_of_the_cell_changes_only_xdown():
    lines = (ROOT / "cells" / "comparator.spice").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt comparator "))
    copy = noisy_copy("\n".join(lines))
    sources = [line for line in copy if line.startswith("vdecision ")]
    assert len(sources) == 1 and sources[0].startswith("vdecision xdown_gate out1b dc 0 trrandom(2 ")
    copy.remove(sources[0])
    original = lines[start:start + len(copy)]
    changed = [(new.split()[:3], old.split()[:3]) for new, old in zip(copy, original) if new != old]
    assert changed == [([".subckt", "comparator_noisy", "VDD"], [".subckt", "comparator", "VDD"]),
                       (["xdown", "out2", "xdown_gate"], ["xdown", "out2", "out1b"]),
                       ([".ends", "comparator_noisy"], [".ends", "comparator"])]


# VERDICT

def result(spread_ff, estimate_ff=1.0):
    return {"stop_spread_ff": spread_ff, "stop_spread_low_ff": 0.9 * spread_ff, "stop_spread_high_ff": 1.1 * spread_ff,
            "estimate_ff": estimate_ff, "spread_over_estimate": spread_ff / estimate_ff}


@pytest.mark.parametrize("spread_ff, agrees, larger", [
    (1.2, True, "The seeded spread"), (0.8, True, "The estimate"),
    (1.3, False, "The seeded spread"), (0.7, False, "The estimate"),
])
def test_verdict_within_a_quarter(spread_ff, agrees, larger):
    within, sentence = verdict(result(spread_ff))
    assert within is agrees
    assert f"{larger} is larger" in sentence
    assert ("does not stand" in sentence) is not agrees


def test_source_is_gaussian_with_the_set_sigma(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check the noise source"
    sigma = 1e-3
    step = SOURCE_STEP
    deck = "\n".join([
        "trrandom source of the comparator noise check",
        f".param tnoise={step} sigma={sigma}",
        noise_source_line(),
        "vclean inp_clean 0 0",
        "rload inp 0 1k",
        ".option seed=11",
        ".control",
        "set num_threads=1",
        f"tran {step / 4} {4000 * step} 0 {step / 4}",
        "wrdata source.txt v(inp)",
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "check.sp").write_text(deck)
    run = subprocess.run([ngspice, "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    data = np.loadtxt(tmp_path / "source.txt")
    centres = step / 3 + (np.arange(3990) + 0.5) * step
    held = np.interp(centres, data[:, 0], data[:, 1])
    assert np.std(held) == pytest.approx(sigma, rel=0.04)
    assert abs(np.mean(held)) < 0.05 * sigma
    # a uniform draw has a kurtosis of 1.8, a Gaussian one of 3
    kurtosis = np.mean((held - held.mean()) ** 4) / np.var(held) ** 2
    assert kurtosis == pytest.approx(3.0, abs=0.3)


# SPREAD

def test_spread_is_the_sample_deviation():
    assert spread([1.0, 2.0, 3.0]) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        spread([1.0])
    with pytest.raises(ValueError):
        spread([1.0, np.nan])


def test_interval_of_64_seeds():
    # chi-square on 63 degrees of freedom: 45.74 and 82.53 at 5% and 95%
    low, high = spread_interval(0.58, 64)
    assert low == pytest.approx(0.58 * math.sqrt(63 / 82.53), rel=1e-3)
    assert high == pytest.approx(0.58 * math.sqrt(63 / 45.74), rel=1e-3)
    assert low < 0.58 < high
    with pytest.raises(ValueError):
        spread_interval(0.58, 1)


def test_check_without_xdown_fails_before_any_run(tmp_path, monkeypatch, capsys):
    from capmeter import noise_check

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLISTS / "no_xdown.spice"))
    monkeypatch.setattr(noise_check, "run", lambda *args, **kwargs: pytest.fail("block runs started"))
    assert noise_check.main() == 1
    assert "0 instances named xdown" in capsys.readouterr().err
