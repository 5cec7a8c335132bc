"""Comparator noise at the phase-1 slope: seeded transients against the estimate from the first stage's band."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.stats import chi2

from capmeter.model import noise_terms, slope
from capmeter.model_bench import DECKS, JOBS, SimulationError, run, simulate
from capmeter.noise_post import comparator_noise
from capmeter.runlog import RunLogError

SEEDS = 64
SOURCE_STEP = 0.2e-9
CONFIDENCE = 0.90


def white_level(params):
    """The white input level that gives the estimate's comparator variance through the first stage, V^2/Hz."""
    variance, band = comparator_noise(params.freq, params.comparator_psd, params.comparator_transfer)
    return variance / band, band


def source_sigma(level, step=SOURCE_STEP):
    """Held Gaussian steps of length step have a one-sided PSD of 2 sigma^2 step at low frequency."""
    return math.sqrt(level / (2 * step))


def spread(stops):
    stops = np.asarray(stops, dtype=float)
    if stops.size < 2 or not np.all(np.isfinite(stops)):
        raise ValueError("the STOP edges need at least two finite times")
    return float(np.std(stops, ddof=1))


def spread_interval(deviation, count, confidence=CONFIDENCE):
    """Two-sided interval of the true deviation from a sample deviation of count values (chi-square)."""
    if count < 2:
        raise ValueError("an interval needs at least two values")
    freedom = count - 1
    tail = (1 - confidence) / 2
    return (deviation * math.sqrt(freedom / chi2.ppf(1 - tail, freedom)),
            deviation * math.sqrt(freedom / chi2.ppf(tail, freedom)))


def seeded_spread(folder, ramp_slope, level, seeds=SEEDS):
    """STOP edges of seeded transients with a white input source of level V^2/Hz; their spread in s."""
    sigma = source_sigma(level)
    settings = {"slope": f"{ramp_slope:.6g}", "sigma": f"{sigma:.6g}", "tnoise": f"{SOURCE_STEP:.6g}"}

    def one(seed):
        _, found = simulate(f"seed_{seed:02d}", DECKS / "comparator_noise.sp", folder, settings,
                            ["stop_ns"], [f".option seed={seed}"])
        return found["stop_ns"] * 1e-9

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        stops = list(pool.map(one, range(1, seeds + 1)))
    if len(set(stops)) < seeds // 2:
        raise SimulationError("the seeds gave repeated STOP edges, so the noise source is not seeded")
    return spread(stops)


def check(folder, seeds=SEEDS):
    params, _ = run(folder, with_frontend=False)
    ramp_slope = slope(params, 1)
    level, band = white_level(params)
    seconds = seeded_spread(folder, ramp_slope, level, seeds)
    to_farads = ramp_slope * params.cap[1] / params.v_th
    low, high = spread_interval(seconds * to_farads, seeds)
    return {
        "seeds": seeds,
        "slope1_v_us": ramp_slope * 1e-6,
        "band_mhz": band * 1e-6,
        "white_level_nv": math.sqrt(level) * 1e9,
        "source_sigma_mv": source_sigma(level) * 1e3,
        "stop_spread_ns": seconds * 1e9,
        "stop_spread_ff": seconds * to_farads * 1e15,
        "stop_spread_low_ff": low * 1e15,
        "stop_spread_high_ff": high * 1e15,
        "band_estimate_ff": noise_terms(params, 1)["comparator"] * 1e15,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        result = check(folder, int(os.environ.get("NOISE_CHECK_SEEDS", SEEDS)))
    except (SimulationError, RunLogError, ValueError, KeyError) as error:
        print(f"noisecheck: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
