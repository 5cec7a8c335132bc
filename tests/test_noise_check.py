import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from capmeter.model import Parameters, noise_terms
from capmeter.model_bench import ROOT
from capmeter.noise_check import SOURCE_STEP, source_sigma, spread, spread_interval, white_level

CASES = ROOT / "tests" / "cases" / "model"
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


def test_white_level_follows_the_estimate():
    params = Parameters.load(CASES / "ideal.json")
    level, band = white_level(params)
    assert math.sqrt(level) == pytest.approx(19e-9, rel=1e-3)
    assert band == pytest.approx(12.5e6, rel=0.01)
    # the same level over the same band is the estimate's comparator term
    term = params.cap[1] * math.sqrt(level * band) / params.v_th
    assert term == pytest.approx(noise_terms(params, 1)["comparator"], rel=1e-9)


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
