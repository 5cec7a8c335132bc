"""Capacitance noise per ramp in each phase from the noise bench's spectra (an estimate from .noise)."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from capmeter.runlog import report, run_figures

BOLTZMANN = 1.380649e-23
THRESHOLD = 0.3
F_LOW = 10e3
PHASES = (0, 1, 2)
TERMS = ("reset", "dac", "filter", "comparator")
NEEDED = (["idac", "gm_array", "trip_offset_mv"] + [f"cphase{k}" for k in PHASES]
          + [f"out2_slope{k}_v_us" for k in PHASES])


class SpectrumError(RuntimeError):
    pass


def read_spectrum(path):
    path = Path(path)
    if not path.exists():
        raise SpectrumError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpectrumError(f"{path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise SpectrumError(f"{path} holds no spectrum")
    freq, psd = data[:, 0], data[:, 1]
    if np.any(np.diff(freq) <= 0) or np.any(~np.isfinite(psd)) or np.any(psd < 0):
        raise SpectrumError(f"{path}: frequencies not rising or PSD not finite and positive")
    return freq, psd


def _log_interp(freq, psd, points):
    floor = np.maximum(psd, 1e-300)
    return np.exp(np.interp(np.log(points), np.log(freq), np.log(floor)))


def ramp_window_integral(freq, psd, period, f_low=F_LOW):
    """Integral of psd * sin^2(pi f T)/(pi f)^2 from f_low, the charge variance of a ramp of length T."""
    if period <= 0:
        raise ValueError("ramp length must be positive")
    f_top = freq[-1]
    f_dense = min(200 / period, f_top)
    dense = np.union1d(np.arange(f_low, f_dense, 1 / (64 * period)), np.geomspace(f_low, f_dense, 4000))
    window = np.sin(np.pi * dense * period) ** 2 / (np.pi * dense) ** 2
    total = np.trapezoid(_log_interp(freq, psd, dense) * window, dense)
    if f_dense < f_top:
        tail = np.geomspace(f_dense, f_top, 2000)
        total += np.trapezoid(_log_interp(freq, psd, tail) / (2 * (np.pi * tail) ** 2), tail)
    return total


def band_integral(freq, psd, f_high, f_low=F_LOW):
    points = np.geomspace(f_low, f_high, 4000)
    return np.trapezoid(_log_interp(freq, psd, points), points)


# COMPARATOR NOISE REFERRED TO ITS INPUT

def transfer(inoise, onoise):
    """|H(f)|^2 / |H(0)|^2 and |H(0)|^2 from one analysis's input-referred and output spectra."""
    (freq, input_psd), (out_freq, output_psd) = inoise, onoise
    if len(freq) != len(out_freq) or not np.allclose(freq, out_freq, rtol=1e-6):
        raise SpectrumError("the comparator's input and output spectra are not on one frequency grid")
    if np.any(input_psd <= 0) or output_psd[0] <= 0:
        raise SpectrumError("the comparator's spectra hold zeros, so its transfer is unknown")
    gain = output_psd / input_psd
    return freq, gain / gain[0], gain[0]


def shaped_noise(freq, input_psd, shape, f_low=F_LOW):
    """Input-referred noise through a transfer of shape |H(f)|^2 / |H(0)|^2, to the top of the sweep, and its band."""
    freq, input_psd, shape = (np.asarray(values, dtype=float) for values in (freq, input_psd, shape))
    variance = band_integral(freq, input_psd * shape, freq[-1], f_low)
    band = band_integral(freq, shape, freq[-1], f_low)
    if not band > 0:
        raise ValueError("the comparator's transfer has no noise band")
    return variance, band


def comparator_parts(freq, total_psd, total_shape, first_psd, first_shape):
    """The comparator's input-referred variance at its decision node and its parts, V^2.

    total_* come from the analysis at out2, first_* from the one at (out1, out1b). The first
    stage's share is its own input noise through the whole transfer; the rest is the decision
    stage's. The first stage's own variance through its own transfer is kept beside them.
    """
    for values in (total_psd, total_shape, first_psd, first_shape):
        if len(values) != len(freq):
            raise SpectrumError("the comparator's two noise analyses are not on one frequency grid")
    total, band = shaped_noise(freq, total_psd, total_shape)
    first, _ = shaped_noise(freq, first_psd, total_shape)
    own, first_band = shaped_noise(freq, first_psd, first_shape)
    return {
        "total": total,
        "band": band,
        "first": min(first, total),
        "decision": max(total - first, 0.0),
        "first_own": own,
        "first_band": first_band,
    }


def decision_lag(gain, ramp_slope, out2_slope):
    """How much later out2 crosses than its small-signal gain predicts, as a factor on the
    decision stage's noise: the steady slope |H(0)| S against the slope out2 has at its crossing.
    """
    if ramp_slope <= 0 or out2_slope <= 0 or gain <= 0:
        raise ValueError(f"slopes and gain must be positive, got S = {ramp_slope!r}, "
                         f"out2 = {out2_slope!r}, |H(0)| = {gain!r}")
    return gain * ramp_slope / out2_slope


def comparator_variance(parts, lag):
    """The first stage's share as it is, the decision stage's converted with out2's own slope."""
    return parts["first"] + lag**2 * parts["decision"]


# TERMS OF ONE PHASE

def phase_terms(cap, period, charge, vbp, gm_array, comparator_v2, kelvin):
    """Each term of one ramp's capacitance noise in fF rms, and their total."""
    charge_total = ramp_window_integral(*charge, period)
    vbp_freq, vbp_psd = vbp
    filter_charge = ramp_window_integral(vbp_freq, vbp_psd * gm_array**2, period)
    dac_charge = max(charge_total - filter_charge, 0.0)
    terms = {
        "reset": math.sqrt(BOLTZMANN * kelvin * cap),
        "dac": math.sqrt(dac_charge),
        "filter": math.sqrt(filter_charge),
        "comparator": cap * math.sqrt(comparator_v2),
    }
    terms = {name: value / THRESHOLD * 1e15 for name, value in terms.items()}
    terms["total"] = math.sqrt(sum(value**2 for value in terms.values()))
    return terms


def _same_grid(one, other):
    if len(one[0]) != len(other[0]) or not np.allclose(one[0], other[0], rtol=1e-6):
        raise SpectrumError("the comparator's two noise analyses are not on one frequency grid")


def estimate(figures, charge, vbp, comparator_in, comparator_out, first_in, first_out, temp_c):
    kelvin = temp_c + 273.15
    if figures["idac"] <= 0:
        raise ValueError(f"DAC current {figures['idac']!r} is not positive")
    _same_grid(comparator_in, first_in)
    freq, shape, gain = transfer(comparator_in, comparator_out)
    _, first_shape, first_gain = transfer(first_in, first_out)
    parts = comparator_parts(freq, comparator_in[1], shape, first_in[1], first_shape)
    result = {}
    phases = {}
    comparator = {}
    for k in PHASES:
        cap = figures[f"cphase{k}"]
        if cap <= 0:
            raise ValueError(f"phase {k} capacitance {cap!r} is not positive")
        period = cap * THRESHOLD / figures["idac"]
        lag = decision_lag(math.sqrt(gain), figures["idac"] / cap, figures[f"out2_slope{k}_v_us"] * 1e6)
        comparator[k] = comparator_variance(parts, lag)
        phases[k] = phase_terms(cap, period, charge, vbp, figures["gm_array"], comparator[k], kelvin)
        result[f"ramp{k}_ns"] = period * 1e9
        result[f"decision_lag{k}"] = lag
        result.update({f"{name}{k}_ff": value for name, value in phases[k].items()})
    worst = max(PHASES, key=lambda k: phases[k]["total"])
    result["worst_phase"] = worst
    result.update({f"{name}_ff": phases[worst][name] for name in TERMS})
    result["cap_noise_ff"] = phases[worst]["total"]
    result["comparator_band_mhz"] = parts["band"] / 1e6
    result["comparator_sv_nv"] = math.sqrt(parts["total"] / parts["band"]) * 1e9
    result["comparator_linear_uv"] = math.sqrt(parts["total"]) * 1e6
    result["comparator_uv"] = math.sqrt(comparator[worst]) * 1e6
    result["comparator_first_uv"] = math.sqrt(parts["first"]) * 1e6
    result["comparator_decision_uv"] = math.sqrt(parts["decision"]) * 1e6
    result["comparator_gain"] = math.sqrt(gain)
    result["first_stage_uv"] = math.sqrt(parts["first_own"]) * 1e6
    result["first_stage_band_mhz"] = parts["first_band"] / 1e6
    result["first_stage_gain"] = math.sqrt(first_gain)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return report("noise", lambda: estimate(
        run_figures(NEEDED, folder),
        read_spectrum(folder / "charge_noise.txt"),
        read_spectrum(folder / "vbp_noise.txt"),
        read_spectrum(folder / "comparator_inoise.txt"),
        read_spectrum(folder / "comparator_onoise.txt"),
        read_spectrum(folder / "first_inoise.txt"),
        read_spectrum(folder / "first_onoise.txt"),
        float(os.environ["SIGNOFF_TEMP"]),
    ))


if __name__ == "__main__":
    sys.exit(main())
