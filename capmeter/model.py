"""Crossing times, dC and noise per ramp of the front end, predicted from block figures."""

import json
import math
from dataclasses import MISSING, dataclass, fields, replace
from pathlib import Path

import numpy as np

from capmeter.noise_post import BOLTZMANN, comparator_parts, comparator_variance, decision_lag, ramp_window_integral
from capmeter.recover import Edges, recover

PHASES = (0, 1, 2)
RECORD_GAP = 10e-6


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    corner: str
    temp_c: float
    cx_step: float                  # F, the step at which the far nets were measured
    v_th: float                     # V, comparator's own trip point
    slopes: tuple                   # V/s, characterised ramp slopes, rising
    delays: tuple                   # s, own trip crossing to STOP at mid-rail, at each slope
    decision_times: tuple           # s, first stage's crossing to out2 at mid-rail, at each slope
    decision_slopes: tuple          # V/s, out2's slope as it crosses mid-rail, at each slope
    code: int                       # DAC code of the ramps
    current: float                  # A, DAC current into 0 V at this code
    conductance: float              # S, DAC output conductance over the ramp at this code
    cap: tuple                      # F, capacitance at RAMP in phases 0, 1, 2 while ramping
    cref: float                     # F, the switches' own Cref
    ron: tuple                      # Ohm, select path at the threshold, phases 0, 1, 2
    c_far: tuple                    # F, far net beyond the select switch, phases 0, 1, 2
    q_release: tuple                # C, charge left on RAMP by the reset release, phases 0, 1, 2
    q_start: tuple                  # C, charge of the step at START, phases 0, 1, 2
    noise_code: int                 # DAC code of the noise spectra
    gm_array: float                 # S, array current against VBP at noise_code
    freq: tuple                     # Hz, frequencies of every spectrum
    charge_psd: tuple               # A^2/Hz at OUT, array with its bias filter
    vbp_psd: tuple                  # V^2/Hz at VBP
    comparator_psd: tuple           # V^2/Hz at the input, referred from out2 at the trip point
    comparator_transfer: tuple      # |H(f)|^2 / |H(0)|^2 from INP to out2 at the trip point
    comparator_gain: float          # |H(0)|, V/V
    first_stage_psd: tuple          # V^2/Hz at the input, referred from (out1, out1b)
    first_stage_transfer: tuple     # |H1(f)|^2 / |H1(0)|^2 from INP to (out1, out1b)
    first_stage_gain: float         # |H1(0)|, V/V
    leak: tuple = (0.0, 0.0, 0.0)   # A into RAMP, mean over 0 V to V_th, phases 0, 1, 2
    code_table: tuple = ()          # ((code, current, conductance), ...) for other codes

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "corner":
                if not isinstance(value, str) or not value:
                    raise ModelError("parameter 'corner' must be a corner name")
            elif item.name in ("code", "noise_code"):
                if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= 31:
                    raise ModelError(f"parameter '{item.name}' must be a DAC code from 1 to 31, got {value!r}")
            elif item.name == "code_table":
                for row in value:
                    _numbers(item.name, row, 3)
            elif isinstance(value, tuple):
                _numbers(item.name, value)
            else:
                _numbers(item.name, (value,))
        positive = ("v_th", "current", "cref", "gm_array", "comparator_gain", "first_stage_gain")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter '{name}' must be positive, got {getattr(self, name)!r}")
        for name in ("cap", "ron", "c_far", "q_release", "q_start", "leak"):
            if len(getattr(self, name)) != len(PHASES):
                raise ModelError(f"parameter '{name}' needs one value for each of phases 0, 1, 2")
        for name in ("cap", "ron", "c_far"):
            if min(getattr(self, name)) <= 0:
                raise ModelError(f"parameter '{name}' must be positive in every phase")
        count = len(self.slopes)
        if count < 2 or any(len(values) != count for values in (self.delays, self.decision_times, self.decision_slopes)):
            raise ModelError("slopes, delays, decision_times and decision_slopes need the same length, at least 2")
        if any(later <= earlier for earlier, later in zip(self.slopes, self.slopes[1:])):
            raise ModelError("slopes must rise")
        if min(self.slopes) <= 0 or min(self.decision_times) <= 0 or min(self.decision_slopes) <= 0:
            raise ModelError("slopes, decision times and decision slopes must be positive")
        spectra = (self.charge_psd, self.vbp_psd, self.comparator_psd, self.comparator_transfer,
                   self.first_stage_psd, self.first_stage_transfer)
        if min(len(spectrum) for spectrum in spectra) < 10 or any(len(spectrum) != len(self.freq) for spectrum in spectra):
            raise ModelError("the noise spectra need one value at each frequency, at least 10")
        if any(later <= earlier for earlier, later in zip(self.freq, self.freq[1:])):
            raise ModelError("noise frequencies must rise")
        if min(sum(spectra, ())) < 0:
            raise ModelError("noise spectra must not be negative")
        for name in ("comparator_transfer", "first_stage_transfer"):
            if not math.isclose(getattr(self, name)[0], 1.0, rel_tol=1e-6):
                raise ModelError(f"{name} must be 1 at the lowest frequency")

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ModelError("parameters must be a table of names and values")
        names = [item.name for item in fields(cls)]
        missing = [item.name for item in fields(cls) if item.name not in data and item.default is MISSING]
        if missing:
            raise ModelError(f"missing parameter(s): {', '.join(missing)}")
        unknown = sorted(set(data) - set(names))
        if unknown:
            raise ModelError(f"unknown parameter(s): {', '.join(unknown)}")
        values = {}
        for name in names:
            if name not in data:
                continue
            value = data[name]
            if isinstance(value, list):
                value = tuple(tuple(row) if isinstance(row, list) else row for row in value)
            values[name] = value
        return cls(**values)

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise ModelError(f"{path} is missing") from None
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: {error}") from None
        return cls.from_dict(data)

    def to_dict(self):
        return {item.name: getattr(self, item.name) for item in fields(self)}

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")


def _numbers(name, values, length=None):
    if not isinstance(values, tuple) or (length is not None and len(values) != length):
        raise ModelError(f"parameter '{name}' is garbled: {values!r}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"parameter '{name}' holds {value!r}, not a number")
        if not math.isfinite(value):
            raise ModelError(f"parameter '{name}' holds {value!r}, not a finite number")


# PARAMETERS AT ANOTHER CODE OR STEP

def at_code(params, code):
    """The same block figures with the DAC at another code, from the code table."""
    for row_code, current, conductance in params.code_table:
        if int(row_code) == code:
            return replace(params, code=code, current=current, conductance=conductance)
    raise ModelError(f"code {code} is not in the code table")


def at_step(params, cx_step):
    """Cx moved to another step: phase 2's load and far net change by the same amount."""
    change = cx_step - params.cx_step
    cap = (params.cap[0], params.cap[1], params.cap[2] + change)
    c_far = (params.c_far[0], params.c_far[1], params.c_far[2] + change)
    return replace(params, cx_step=cx_step, cap=cap, c_far=c_far)


# COMPARATOR AGAINST SLOPE

def _interpolate(params, values, slope):
    low, high = params.slopes[0], params.slopes[-1]
    if not low <= slope <= high:
        raise ModelError(f"slope {slope * 1e-6:.4g} V/us is outside the characterised "
                         f"{low * 1e-6:.4g} to {high * 1e-6:.4g} V/us")
    return float(np.interp(math.log(slope), np.log(params.slopes), values))


def delay(params, slope):
    """t_d(S): own trip crossing to STOP at mid-rail."""
    return _interpolate(params, params.delays, slope)


def decision_time(params, slope):
    return _interpolate(params, params.decision_times, slope)


# CROSSING TIMES

def current_at(params, voltage):
    return params.current + params.conductance * voltage


def charge(params, phase):
    """Q_k: the release and START charges together."""
    return params.q_release[phase] + params.q_start[phase]


def mean_current(params, phase):
    """I over the ramp from Q_k/C_k to V_th, the time-weighted mean with the output conductance."""
    v_begin = charge(params, phase) / params.cap[phase]
    i_begin = current_at(params, v_begin)
    i_end = current_at(params, params.v_th)
    if i_begin <= 0 or i_end <= 0:
        raise ModelError(f"phase {phase}: DAC current is not positive over the ramp")
    if abs(i_end - i_begin) < 1e-9 * i_begin:
        return i_begin
    return (i_end - i_begin) / math.log(i_end / i_begin)


def leak_charge(params, phase):
    """C_k V_th leak_k / I: the charge that leaks into RAMP over a ramp, which grows as 1/I."""
    return params.cap[phase] * params.v_th * params.leak[phase] / mean_current(params, phase)


def slope(params, phase):
    """S_k = I/C_k at the crossing."""
    return current_at(params, params.v_th) / params.cap[phase]


def lag(params, phase):
    """lag_k = -Ron C_far^2 / C_k: the far plate trails RAMP by Ron C_far S_k."""
    return -params.ron[phase] * params.c_far[phase] ** 2 / params.cap[phase]


def terms(params, phase):
    cap = params.cap[phase]
    ramp_slope = slope(params, phase)
    current = mean_current(params, phase)
    leaked = leak_charge(params, phase)
    return {
        "delay": delay(params, ramp_slope),
        "charge": (cap * params.v_th - charge(params, phase) - leaked) / current,
        "leak": -leaked / current,
        "lag": lag(params, phase),
        "slope": ramp_slope,
    }


def crossing_time(params, phase):
    """t_k = t_d(S_k) + (C_k V_th - Q_k - Q_leak,k)/I + lag_k; the leak's part is inside the charge term."""
    parts = terms(params, phase)
    return parts["delay"] + parts["charge"] + parts["lag"]


def times(params):
    return tuple(crossing_time(params, phase) for phase in PHASES)


def edges(params):
    """The modelled times as a tester's record, so that dC comes from the tester's arithmetic."""
    return [Edges(phase, RECORD_GAP * (phase + 1), RECORD_GAP * (phase + 1) + time)
            for phase, time in zip(PHASES, times(params))]


def predict(params):
    return recover(edges(params), params.cref)


# NOISE PER RAMP (charge units, referred to the threshold)

def noise_terms(params, phase):
    """Each term of one ramp's capacitance noise in F rms."""
    freq = np.asarray(params.freq)
    period = terms(params, phase)["charge"]
    cap = params.cap[phase]
    scale = params.code / params.noise_code
    charge_total = ramp_window_integral(freq, np.asarray(params.charge_psd), period)
    filter_charge = ramp_window_integral(freq, np.asarray(params.vbp_psd) * params.gm_array**2, period)
    dac_charge = max(charge_total - filter_charge, 0.0)
    comparator = comparator_noise(params)
    lag = comparator_lag(params, slope(params, phase))
    kelvin = params.temp_c + 273.15
    result = {
        "reset": math.sqrt(BOLTZMANN * kelvin * cap),
        "dac": math.sqrt(dac_charge * scale),
        "filter": math.sqrt(filter_charge) * scale,
        "comparator": cap * math.sqrt(comparator_variance(comparator, lag)),
    }
    result = {name: value / params.v_th for name, value in result.items()}
    result["ramp"] = math.sqrt(sum(value**2 for value in result.values()))
    result["band"] = comparator["band"]
    result["decision_lag"] = lag
    return result


def comparator_lag(params, ramp_slope):
    """out2's steady slope |H(0)| S over the slope it has as it crosses, between the characterised slopes."""
    lags = [decision_lag(params.comparator_gain, point, out2) for point, out2 in zip(params.slopes, params.decision_slopes)]
    return _interpolate(params, lags, ramp_slope)


def comparator_noise(params):
    """The comparator's input-referred variance at out2 (V^2), its parts and bands."""
    return comparator_parts(params.freq, params.comparator_psd, params.comparator_transfer,
                            params.first_stage_psd, params.first_stage_transfer)


def dc_noise(params, averaged=1):
    """rms of dC from independent noise on the three ramps, averaged over N measurements."""
    if averaged < 1:
        raise ModelError("the number of measurements averaged must be at least 1")
    t0, t1, t2 = times(params)
    span = t1 - t0
    weights = (params.cref * (t2 - t1) / span**2, -params.cref * (t2 - t0) / span**2, params.cref / span)
    variance = 0.0
    for phase, weight in zip(PHASES, weights):
        seconds_per_farad = params.v_th / mean_current(params, phase)
        variance += (weight * noise_terms(params, phase)["ramp"] * seconds_per_farad) ** 2
    return math.sqrt(variance / averaged)


# FIGURES

def figures(params):
    """Every term as 'name': number, in ns, fF, fC, mV, uA, Ohm."""
    result = {}
    for phase in PHASES:
        parts = terms(params, phase)
        noise = noise_terms(params, phase)
        result.update({
            f"model_t{phase}_ns": crossing_time(params, phase) * 1e9,
            f"delay{phase}_ns": parts["delay"] * 1e9,
            f"charge_time{phase}_ns": parts["charge"] * 1e9,
            f"lag{phase}_ns": parts["lag"] * 1e9,
            f"slope{phase}_v_us": parts["slope"] * 1e-6,
            f"cap{phase}_ff": params.cap[phase] * 1e15,
            f"ron{phase}_ohm": params.ron[phase],
            f"c_far{phase}_ff": params.c_far[phase] * 1e15,
            f"q_release{phase}_fc": params.q_release[phase] * 1e15,
            f"q_start{phase}_fc": params.q_start[phase] * 1e15,
            f"q{phase}_mv": charge(params, phase) / params.cap[phase] * 1e3,
            f"leak{phase}_na": params.leak[phase] * 1e9,
            f"q_leak{phase}_fc": leak_charge(params, phase) * 1e15,
            f"leak_time{phase}_ns": parts["leak"] * 1e9,
            f"current{phase}_ua": mean_current(params, phase) * 1e6,
            f"noise_reset{phase}_ff": noise["reset"] * 1e15,
            f"noise_dac{phase}_ff": noise["dac"] * 1e15,
            f"noise_filter{phase}_ff": noise["filter"] * 1e15,
            f"noise_comparator{phase}_ff": noise["comparator"] * 1e15,
            f"noise_ramp{phase}_ff": noise["ramp"] * 1e15,
            f"noise_band{phase}_mhz": noise["band"] * 1e-6,
            f"decision_lag{phase}": noise["decision_lag"],
        })
    comparator = comparator_noise(params)
    result.update({
        "noise_comparator_uv": math.sqrt(comparator["total"]) * 1e6,
        "noise_comparator_first_uv": math.sqrt(comparator["first"]) * 1e6,
        "noise_comparator_decision_uv": math.sqrt(comparator["decision"]) * 1e6,
        "noise_first_stage_uv": math.sqrt(comparator["first_own"]) * 1e6,
        "noise_first_stage_band_mhz": comparator["first_band"] * 1e-6,
        "v_th_mv": params.v_th * 1e3,
        "current_ua": params.current * 1e6,
        "conductance_ns": params.conductance * 1e9,
        "cref_model_ff": params.cref * 1e15,
        "model_dc_ff": predict(params).dc * 1e15,
        "noise_dc_ff": dc_noise(params) * 1e15,
        "noise_dc_avg16_ff": dc_noise(params, 16) * 1e15,
        "noise_dc_avg64_ff": dc_noise(params, 64) * 1e15,
    })
    return result
