"""Comparator noise at the phase-1 slope: seeded transients against the 1/(1.5 t_r) band estimate."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from capmeter.model import decision_time, noise_terms, slope
from capmeter.model_bench import DECKS, JOBS, SimulationError, run, simulate
from capmeter.noise_post import band_integral
from capmeter.runlog import RunLogError

SEEDS = 64
SOURCE_STEP = 0.5e-9


def white_level(params):
    """The comparator's input noise averaged over the estimate's band, V^2/Hz."""
    band = 1 / (1.5 * decision_time(params, slope(params, 1)))
    return band_integral(np.asarray(params.freq), np.asarray(params.comparator_psd), band) / band


def source_sigma(level, step=SOURCE_STEP):
    """Held Gaussian steps of length step have a one-sided PSD of 2 sigma^2 step at low frequency."""
    return math.sqrt(level / (2 * step))


def spread(stops):
    stops = np.asarray(stops, dtype=float)
    if stops.size < 2 or not np.all(np.isfinite(stops)):
        raise ValueError("the STOP edges need at least two finite times")
    return float(np.std(stops, ddof=1))


def check(folder, seeds=SEEDS):
    params, _ = run(folder, with_frontend=False)
    ramp_slope = slope(params, 1)
    level = white_level(params)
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
    seconds = spread(stops)
    farads = seconds * ramp_slope * params.cap[1] / params.v_th
    return {
        "seeds": seeds,
        "slope1_v_us": ramp_slope * 1e-6,
        "decision1_ns": decision_time(params, ramp_slope) * 1e9,
        "white_level_nv": math.sqrt(level) * 1e9,
        "source_sigma_mv": sigma * 1e3,
        "stop_spread_ns": seconds * 1e9,
        "stop_spread_ff": farads * 1e15,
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
