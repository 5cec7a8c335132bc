"""Capacitance noise per ramp from the noise bench's spectra (an estimate from .noise)."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from capmeter.runlog import report, run_figures

BOLTZMANN = 1.380649e-23
THRESHOLD = 0.3
F_LOW = 10e3
NEEDED = ["idac", "cphase1", "t1", "gm_array", "tr_ns", "trip_offset_mv"]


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


def estimate(figures, charge, vbp, comparator, temp_c):
    period = figures["t1"]
    cap = figures["cphase1"]
    kelvin = temp_c + 273.15
    charge_total = ramp_window_integral(*charge, period)
    vbp_freq, vbp_psd = vbp
    filter_charge = ramp_window_integral(vbp_freq, vbp_psd * figures["gm_array"] ** 2, period)
    dac_charge = max(charge_total - filter_charge, 0.0)
    f_comparator = 1 / (1.5 * figures["tr_ns"] * 1e-9)
    comparator_v2 = band_integral(*comparator, f_comparator)
    terms = {
        "reset_ff": math.sqrt(BOLTZMANN * kelvin * cap) / THRESHOLD * 1e15,
        "dac_ff": math.sqrt(dac_charge) / THRESHOLD * 1e15,
        "filter_ff": math.sqrt(filter_charge) / THRESHOLD * 1e15,
        "comparator_ff": cap * math.sqrt(comparator_v2) / THRESHOLD * 1e15,
    }
    terms["cap_noise_ff"] = math.sqrt(sum(value**2 for value in terms.values()))
    terms["comparator_band_mhz"] = f_comparator / 1e6
    terms["comparator_sv_nv"] = math.sqrt(comparator_v2 / (f_comparator - F_LOW)) * 1e9
    return terms


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return report("noise", lambda: estimate(
        run_figures(NEEDED, folder),
        read_spectrum(folder / "charge_noise.txt"),
        read_spectrum(folder / "vbp_noise.txt"),
        read_spectrum(folder / "comparator_noise.txt"),
        float(os.environ["SIGNOFF_TEMP"]),
    ))


if __name__ == "__main__":
    sys.exit(main())
