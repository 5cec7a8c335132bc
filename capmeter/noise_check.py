"""Comparator noise at the phase-1 slope: seeded transients against the estimate at the decision node."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.stats import chi2

from capmeter.model import comparator_noise, noise_terms, slope
from capmeter.model_bench import DECKS, JOBS, SimulationError, run, simulate
from capmeter.noise_post import SpectrumError, band_integral, read_spectrum, shaped_noise
from capmeter.runlog import RunLogError

SEEDS = 64
SOURCE_STEP = 0.2e-9
CONFIDENCE = 0.90
AGREEMENT = 0.25
GAIN_TOLERANCE = 0.25
CELL = "comparator"
COPY = "comparator_noisy"
DEVICE = "xdown"
GATE = "xdown_gate"


class NetlistError(SimulationError):
    pass


# SOURCE LEVELS

def input_level(params):
    """White level at the comparator input that gives the first stage's variance through its own transfer, V^2/Hz."""
    variance, band = shaped_noise(params.freq, params.first_stage_psd, params.first_stage_transfer)
    return variance / band, band


def decision_variance(params):
    """The decision stage's own variance at out2, V^2.

    Referred to its input (out1 - out1b) its noise is S_dec = (S2 - S1) |H1|^2, which reaches out2
    through H2/H1, so the variance is the integral of (S2 - S1) |H2|^2.
    """
    excess = np.maximum(np.asarray(params.comparator_psd) - np.asarray(params.first_stage_psd), 0.0)
    variance, _ = shaped_noise(params.freq, excess, params.comparator_transfer)
    return variance * params.comparator_gain**2


def decision_level(params, freq, power, step=SOURCE_STEP):
    """White level of the source in xdown's gate that gives the decision stage's variance at out2, V^2/Hz.

    power is |H(f)|^2 from that source to out2. The held steps' spectrum falls as sinc^2, which
    matters only above about 500 MHz, where the source still reaches out2 through xdown's gate capacitance.
    """
    freq, power = np.asarray(freq, dtype=float), np.asarray(power, dtype=float)
    if len(freq) != len(power) or len(freq) < 10 or not power[0] > 0:
        raise ValueError("the decision stage's transfer is missing or empty")
    held = np.maximum(np.sinc(freq * step) ** 2, 1e-12)
    gain = band_integral(freq, power * held, freq[-1])
    return decision_variance(params) / gain, gain / power[0]


def ratio_band(params):
    """Band of |H2/H1|^2 from the two noise analyses, Hz; kept for comparison with the source's own path."""
    shape = np.asarray(params.comparator_transfer) / np.asarray(params.first_stage_transfer)
    return band_integral(params.freq, shape, params.freq[-1])


def source_sigma(level, step=SOURCE_STEP):
    """Held Gaussian steps of length step have a one-sided PSD of 2 sigma^2 step at low frequency."""
    return math.sqrt(level / (2 * step))


# NOISY COPY OF THE COMPARATOR

def _first_word(line):
    fields = line.split()
    return fields[0].lower() if fields else ""


def noisy_copy(netlist, cell=CELL, copy=COPY):
    """The cell's subcircuit from the netlist text, renamed, with a seeded source in series with xdown's gate."""
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if _first_word(line) == ".subckt" and line.split()[1:2] and line.split()[1].lower() == cell), None)
    if start is None:
        raise NetlistError(f"the netlist holds no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines)) if _first_word(lines[index]) == ".ends"), None)
    if end is None:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    body = lines[start:end + 1]
    found = [index for index, line in enumerate(body) if _first_word(line) == DEVICE]
    if len(found) != 1:
        raise NetlistError(f"subcircuit {cell} holds {len(found)} instances named {DEVICE}, not one")
    index = found[0]
    match = re.match(r"^(\s*\S+\s+\S+\s+)(\S+)(\s+\S+\s+\S+\s+\S+.*)$", body[index])
    if not match:
        raise NetlistError(f"{DEVICE} in subcircuit {cell} is not a drain, gate, source, bulk and model line")
    gate = match.group(2)
    body[index] = match.group(1) + GATE + match.group(3)
    body.insert(index + 1, f"vdecision {GATE} {gate} dc 0 trrandom(2 {{tnoise}} {{tnoise/3}} {{sigma_decision}} 0)")
    body[0] = re.sub(r"^(\s*\S+\s+)\S+", lambda head: head.group(1) + copy, body[0], count=1)
    body[-1] = f".ends {copy}"
    return body


# SPREAD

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


def seeded_spread(folder, ramp_slope, input_sigma, decision_sigma, copy, seeds=SEEDS):
    """STOP edges of seeded transients with both white sources; their spread in s."""
    settings = {"slope": f"{ramp_slope:.6g}", "sigma": f"{input_sigma:.6g}",
                "sigma_decision": f"{decision_sigma:.6g}", "tnoise": f"{SOURCE_STEP:.6g}"}

    def one(seed):
        _, found = simulate(f"seed_{seed:02d}", DECKS / "comparator_noise.sp", folder, settings,
                            ["stop_ns"], [*copy, f".option seed={seed}"])
        return found["stop_ns"] * 1e-9

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        stops = list(pool.map(one, range(1, seeds + 1)))
    if len(set(stops)) < seeds // 2:
        raise SimulationError("the seeds gave repeated STOP edges, so the noise sources are not seeded")
    return spread(stops)


# CHECK

def decision_transfer(folder, copy):
    """|H(f)|^2 from the source in xdown's gate to out2, at the trip point."""
    path, _ = simulate("decision", DECKS / "decision_transfer.sp", folder, {"tnoise": f"{SOURCE_STEP:.6g}"},
                       ["trip_mv"], copy)
    return read_spectrum(path / "decision_transfer.txt")


def check(folder, seeds=SEEDS):
    copy = noisy_copy(Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace"))
    params, _ = run(folder, with_frontend=False)
    ramp_slope = slope(params, 1)
    first, first_band = input_level(params)
    freq, power = decision_transfer(folder, copy)
    decision, decision_band = decision_level(params, freq, power)
    decision_gain = math.sqrt(power[0])
    expected_gain = params.comparator_gain / params.first_stage_gain
    if abs(decision_gain / expected_gain - 1) > GAIN_TOLERANCE:
        raise SimulationError(f"the source in {DEVICE}'s gate reaches out2 with a gain of {decision_gain:.1f}, "
                              f"against {expected_gain:.1f} from the first stage's output, so it does not "
                              f"stand for the decision stage's input")
    seconds = seeded_spread(folder, ramp_slope, source_sigma(first), source_sigma(decision), copy, seeds)
    to_farads = ramp_slope * params.cap[1] / params.v_th
    low, high = spread_interval(seconds * to_farads, seeds)
    parts = comparator_noise(params)
    estimate = noise_terms(params, 1)["comparator"]
    return {
        "seeds": seeds,
        "slope1_v_us": ramp_slope * 1e-6,
        "first_stage_band_mhz": first_band * 1e-6,
        "input_level_nv": math.sqrt(first) * 1e9,
        "input_sigma_mv": source_sigma(first) * 1e3,
        "decision_gain": decision_gain,
        "decision_gain_from_spectra": expected_gain,
        "decision_band_mhz": decision_band * 1e-6,
        "ratio_band_mhz": ratio_band(params) * 1e-6,
        "decision_level_nv": math.sqrt(decision) * 1e9,
        "decision_sigma_mv": source_sigma(decision) * 1e3,
        "stop_spread_ns": seconds * 1e9,
        "stop_spread_ff": seconds * to_farads * 1e15,
        "stop_spread_low_ff": low * 1e15,
        "stop_spread_high_ff": high * 1e15,
        "estimate_ff": estimate * 1e15,
        "estimate_first_ff": estimate * math.sqrt(parts["first"] / parts["total"]) * 1e15,
        "estimate_decision_ff": estimate * math.sqrt(parts["decision"] / parts["total"]) * 1e15,
        "spread_over_estimate": seconds * to_farads / estimate,
    }


def verdict(result, agreement=AGREEMENT):
    """A sentence on the spread against the estimate, and whether they agree within the given share."""
    ratio = result["spread_over_estimate"]
    larger = "The seeded spread" if ratio > 1 else "The estimate"
    text = (f"seeded spread {result['stop_spread_ff']:.3f} fF rms (90% interval {result['stop_spread_low_ff']:.3f} "
            f"to {result['stop_spread_high_ff']:.3f}) against the estimate {result['estimate_ff']:.3f} fF rms, "
            f"{ratio * 100:.0f}% of it. {larger} is larger")
    if abs(ratio - 1) <= agreement:
        return True, f"{text}, and the two agree within {agreement * 100:.0f}%, so the estimate stands"
    return False, f"{text}, and the two differ by more than {agreement * 100:.0f}%, so the estimate does not stand"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        result = check(folder, int(os.environ.get("NOISE_CHECK_SEEDS", SEEDS)))
    except (SimulationError, SpectrumError, RunLogError, ValueError, KeyError, OSError) as error:
        print(f"noisecheck: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    agrees, sentence = verdict(result)
    print(f"noisecheck: {sentence}", file=sys.stdout if agrees else sys.stderr)
    return 0 if agrees else 1


if __name__ == "__main__":
    sys.exit(main())
