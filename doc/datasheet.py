"""Writes doc/datasheet.rst and its plots from a signoff run folder, the model's corner runs and the mismatch draws."""

import argparse
import json
import sys
from dataclasses import replace
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# Run as a script from anywhere: the project's package and the plot module sit beside it.
sys.path[:0] = [str(Path(__file__).resolve().parent.parent), str(Path(__file__).resolve().parent)]

import figures
from figures import CORNERS, COLOURS, RunFolderError, figures_of, read_values
from capmeter.mismatch import Draw, MismatchError, by_point, parse_where, summarise
from capmeter.model import PHASES, ModelError, Parameters, at_step, dc_noise, noise_terms, predict, terms, times
from capmeter.model_sweep import bench_cx, parameters_of, simple_table as table
from capmeter.recover import Edges, recover

ROOT = Path(__file__).resolve().parent.parent
CREF_NOMINAL = 500e-15
STEPS = (-100e-15, 100e-15)
AVERAGES = (1, 4, 16, 64)
NOISE_CHECK = ("make noise-check on commit fccdc53, 64 seeds: 0.765 fF rms, 90% interval 0.669 to 0.898 fF, "
               "against 0.812 fF from the estimate for phase 1")
SUPPLY_PARTS = ("analog_ua", "logic_ua", "logic_clock_ua", "logic_sequential_ua", "logic_combinational_ua", "idd_ua")
MISMATCH_STEPS = ("-50f", "50f")
LOW_SUPPLY = ("vdd=1.08", "cx_step=50f")
# Corners whose mismatch spread comes from the draws of make mismatch, and the point that gives it
DRAW_POINTS = {"tt": "tt", "ff_hot": "ff_hot_1v08"}
DRAW_KEYS = ("title", "conditions", "array", "draws", "mean_ff", "sigma_ff", "worst_ff", "worst_seed", "values_ff")


# MODEL ERROR BUDGET

def charge_time(params, phase, with_charge, with_conductance):
    """The model's charge term with Q_k or the output conductance switched off."""
    if not with_charge:
        params = replace(params, q_release=(0.0,) * len(PHASES), q_start=(0.0,) * len(PHASES))
    if not with_conductance:
        params = replace(params, conductance=0.0)
    return terms(params, phase)["charge"]


def dc_error_of(params, cx, parts):
    """dC error from the model with only the named parts of t_k, through the tester's arithmetic."""
    record = []
    reference_delay = terms(params, 1)["delay"]
    for phase in PHASES:
        time = charge_time(params, phase, "charge" in parts, "conductance" in parts)
        term = terms(params, phase)
        time += term["delay"] if "delay" in parts else reference_delay
        time += term["lag"] if "lag" in parts else 0.0
        record.append(Edges(phase, 10e-6 * (phase + 1), 10e-6 * (phase + 1) + time))
    return recover(record, params.cref).dc - (cx - params.cref)


BUDGET = (
    ("phase capacitances", ()),
    ("injected charge", ("charge",)),
    ("DAC output conductance", ("charge", "conductance")),
    ("comparator delay against slope", ("charge", "conductance", "delay")),
    ("select switch lag", ("charge", "conductance", "delay", "lag")),
)


def budget(params, cx0):
    """Each term's share of the dC error at -100 and +100 fF, added one after the other."""
    rows = {}
    for step in STEPS:
        point = at_step(params, step)
        cx = cx0 + step
        previous = 0.0
        for name, parts in BUDGET:
            error = dc_error_of(point, cx, parts)
            rows.setdefault(name, []).append(error - previous if parts else error)
            previous = error
        full = predict(point).dc - (cx - point.cref)
        if abs(full - previous) > 1e-18:
            raise ModelError(f"the budget's terms add to {previous * 1e15:.4f} fF, the model gives {full * 1e15:.4f}")
        rows.setdefault("model total", []).append(full)
    return rows


# RUN FIGURES

def row_values(values, row, corner):
    found = [value for name, where_corner, where, value in values if name == row and where_corner == corner]
    if not found:
        raise RunFolderError(f"no {row} row at {corner}")
    return found


def frontend_figures(run, corner, step):
    folder = Path(run) / "spec" / "frontend" / f"{corner}_cx_step_{step}"
    return figures_of(folder, ("t0_ns", "t1_ns", "t2_ns", "cref_ff", "dc_error_ff"))


def command_figures(folder, names=()):
    path = Path(folder) / "command.log"
    if not path.exists():
        raise RunFolderError(f"{path} is missing")
    found = figures.read_figures(path.read_text(errors="replace"))
    missing = [name for name in names if name not in found]
    if missing:
        raise RunFolderError(f"{path} lacks {', '.join(missing)}")
    return found


def model_figures(run):
    return command_figures(Path(run) / "spec" / "model" / "tt_cx_step_50f")


def supply_figures(run):
    folders = sorted((Path(run) / "spec" / "supply").glob("tt_cx_step_*"))
    if len(folders) != 1:
        raise RunFolderError(f"expected one supply run at tt in {run}, found {len(folders)}")
    return command_figures(folders[0], SUPPLY_PARTS)


# PLOTS FROM THE MODEL

def plot_ramps(params, measured, label, target):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    names = ("Cp", "Cp + Cref", "Cp + Cx")
    for phase in PHASES:
        term = terms(params, phase)
        cap = params.cap[phase]
        v_begin = (params.q_release[phase] + params.q_start[phase]) / cap
        ramp_end = term["charge"]
        time = np.linspace(0, ramp_end, 200)
        current, conductance = params.current, params.conductance
        if abs(conductance) * params.v_th < 1e-9 * current:
            voltage = v_begin + current * time / cap
        else:
            voltage = (v_begin + current / conductance) * np.exp(conductance * time / cap) - current / conductance
        stop = times(params)[phase]
        line, = axes.plot(time * 1e9, voltage * 1e3, lw=1, label=f"phase {phase}, {names[phase]}")
        axes.axvline(stop * 1e9, color=line.get_color(), lw=0.6, ls=":")
        axes.plot(measured[phase], params.v_th * 1e3, "x", color=line.get_color(), ms=6)
    axes.axhline(params.v_th * 1e3, color="k", lw=0.6)
    axes.set_xlabel("time from START (ns)")
    axes.set_ylabel("RAMP (mV)")
    axes.legend(fontsize=7)
    axes.set_title(f"Ramps at tt, +50 fF (lines and dotted STOP: model, x: transistors)\n{label}, extracted array", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def plot_model_check(model, label, target):
    figure, axes = plt.subplots(figsize=(6, 2.8))
    names = ["t0", "t1", "t2"]
    errors = [model[f"{name}_error_ns"] for name in names]
    axes.bar(names, errors, color="#1565c0", width=0.5)
    axes.axhline(2, color="k", lw=0.8, ls="--")
    axes.axhline(-2, color="k", lw=0.8, ls="--")
    axes.set_ylabel("model less transistors (ns)")
    axes.set_ylim(-2.5, 2.5)
    axes.set_title(f"Model against transistors at tt, +50 fF, dC agreement {model['agreement_ff']:+.2f} fF\n{label}, extracted array",
                   fontsize=8)
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


# MISMATCH DRAWS

def ci_draws(values, row, corner, points):
    """Statistics of a CI row's draws at each named point, one value a draw; seeds repeat at every step."""
    draws = []
    for name, where_corner, where, value in values:
        if name != row or where_corner != corner:
            continue
        try:
            place = parse_where(where)
        except MismatchError as error:
            raise RunFolderError(f"{row}: {error}") from None
        if place.sample is None:
            raise RunFolderError(f"{row} at {where} is no mismatch sample")
        draws.append(Draw(place, place.sample, value))
    try:
        grouped = by_point(draws)
        found = {}
        for point in points:
            key = (corner, frozenset(point))
            if key not in grouped:
                raise RunFolderError(f"no {row} draws at {corner} {' '.join(point)}")
            found[point] = summarise(grouped[key])
    except MismatchError as error:
        raise RunFolderError(f"{row} at {corner}: {error}") from None
    counts = {stats["draws"] for stats in found.values()}
    if len(counts) != 1:
        raise RunFolderError(f"{row} at {corner} has {sorted(counts)} draws at its points")
    return found


def read_draws(path):
    """The summary of make mismatch: each point's draws and their statistics."""
    path = Path(path)
    if not path.exists():
        raise RunFolderError(f"{path} is missing; make mismatch writes it")
    try:
        summary = json.loads(path.read_text())
        points = summary["points"]
    except (ValueError, KeyError, TypeError):
        raise RunFolderError(f"{path} is no mismatch summary") from None
    for name in DRAW_POINTS.values():
        point = points.get(name) if isinstance(points, dict) else None
        missing = [key for key in DRAW_KEYS if point is None or key not in point]
        if missing:
            raise RunFolderError(f"{path}: point {name} lacks {', '.join(missing)}")
        if point["draws"] != len(point["values_ff"]) or point["draws"] < 2:
            raise RunFolderError(f"{path}: point {name} holds {len(point['values_ff'])} values for {point['draws']} draws")
    return points


def sigma_of(entry, corner, draws):
    """Mismatch sigma for the accuracy: the draws of make mismatch where they exist, else the CI's larger step."""
    if corner in DRAW_POINTS:
        return draws[DRAW_POINTS[corner]]["sigma_ff"]
    return max(stats["sigma_ff"] for stats in entry["mismatch"].values())


# TABLES

def worst(values):
    return max(values, key=abs)


def mismatch_worst(entry):
    return worst([stats["worst_ff"] for stats in entry["mismatch"].values()])


def ci_count(corners):
    counts = {stats["draws"] for entry in corners.values() for stats in entry["mismatch"].values()}
    if len(counts) != 1:
        raise RunFolderError(f"the corners have {sorted(counts)} mismatch draws")
    return counts.pop()


def gather(run, runs):
    values = read_values(run)
    cx0 = bench_cx()
    data = {"values": values, "cx0": cx0, "corner": {}}
    for corner in CORNERS:
        params = parameters_of(runs, corner)
        front = {step: frontend_figures(run, corner, step) for step in ("-50f", "0", "50f")}
        mismatch = ci_draws(values, "dc_error_mismatch", corner, [(f"cx_step={step}",) for step in MISMATCH_STEPS])
        cref = front["0"]["cref_ff"] * 1e-15
        data["corner"][corner] = {
            "params": params,
            "budget": budget(params, cx0),
            "frontend": front,
            "dc_error": row_values(values, "dc_error", corner),
            "mismatch": mismatch,
            "noise": row_values(values, "noise", corner)[0],
            "noise_terms": figures.noise_terms(run, corner),
            "noise_dc": [dc_noise(at_step(params, 0.0), count) for count in AVERAGES],
            "cref": cref,
            "gain": CREF_NOMINAL / cref - 1,
            "dnl": max(row_values(values, "dnl", corner)),
            "inl": max(row_values(values, "inl", corner)),
            "delay_change": row_values(values, "cmp_delay_change", corner)[0],
            "startup": row_values(values, "bias_startup", corner)[0],
            "sweep_worst": None,
        }
    data["low_supply"] = ci_draws(values, "dc_error_mismatch_low_supply", "ff_hot", [LOW_SUPPLY])[LOW_SUPPLY]
    data["supply"] = row_values(values, "supply_current", "tt")[0]
    data["supply_parts"] = supply_figures(run)
    data["agreement"] = row_values(values, "model_agreement", "tt")[0]
    data["model"] = model_figures(run)
    return data


def accuracy(entry, agreement, sweep_rows, corner, sigma):
    """Worst |dC error| over +-100 fF: systematic, 3 sigma of mismatch, and Cref's gain without calibration."""
    modelled = max(abs(float(row["dc_error_ff"])) for row in sweep_rows
                   if row["corner"] == corner and int(row["code"]) == 20)
    systematic = max(max(abs(value) for value in entry["dc_error"]), modelled + abs(agreement))
    spread = 3 * sigma
    gain = abs(entry["gain"]) * 100
    return systematic, spread, gain


# DOCUMENT

PINS = (
    ("VDD, VSS", "supply", "1.08 to 1.32 V, one supply for the analog blocks and the drivers"),
    ("REF", "analog", "external resistor to VSS, 338 kOhm for I_REF = 1.34 uA at tt"),
    ("VREF", "analog in",
     "comparator threshold, 0.3 V from a source of at most 1 kOhm, as simulated (1 kOhm with 10 pF at the pin)"),
    ("RAMP", "analog", "ramp node, where Cp (pad and wiring) is placed, never the MEMS routing or its matched copies"),
    ("CX", "analog", "MEMS electrode, whose other plate is at VSS, loaded by the routing to the MEMS"),
    ("REFTOP, DUMTOP", "analog", "far ends of the Cref and dummy select paths, each loaded with routing matched to the MEMS routing"),
    ("CODE[4:0]", "digital in", "DAC code, static during a measurement, 20 gives 1.0 uA"),
    ("RST", "digital in", "high holds RAMP at VSS"),
    ("SELR, SELX", "digital in", "select Cref or CX, never both, changed only while RST is high"),
    ("START", "digital in", "high lets the DAC current into RAMP"),
    ("STOP", "digital out", "high while RAMP is above VREF, low at every START"),
)

DIAGRAM = """\
 R_ext            VDD                                        VREF (0.3 V)
  |                |                                             |
 REF --[bias]-- VBP, VBPC --> [dac_array] --OUT--+-- RAMP --+--(+)[comparator](-)
  |               VBPCMP -------------------------|----------|--------'    |  |
 VSS                  D[4:0], DB[4:0] ^           |          |        STOP |  | STOPI
                                      |      [switches]      |             |  |
 CODE[4:0], START -------------> [dac_drive] <---------------|-------------|--'
                                                  |          |             v
                          RST, SELR, SELX --------'      REFTOP, CX, DUMTOP  STOP pin
      ^  ^  ^  ^
      [sequencer] <-- CLK, RST_N, GO; READY, DONE, ERR to the tester"""


SEQUENCER_ROWS = (
    ("Setup slack, slow (ns)", "at least 0", "sequencer_setup_slow", 2),
    ("Hold slack, slow (ns)", "at least 0", "sequencer_hold_slow", 3),
    ("Setup slack, fast (ns)", "at least 0", "sequencer_setup_fast", 2),
    ("Hold slack, fast (ns)", "at least 0", "sequencer_hold_fast", 3),
    ("Routing violations", "none", "sequencer_route", 0),
    ("Failed checks of the testbench", "none", "sequencer_bench", 0),
    ("Outputs unknown after reset", "none", "sequencer_reset", 0),
)


def fmt(value, digits=2, sign=False):
    return f"{value:+.{digits}f}" if sign else f"{value:.{digits}f}"


def document(data, label, sweep_label, sweep_rows, draws, draws_label):
    corners = data["corner"]
    count = ci_count(corners)
    lines = []
    add = lines.append

    add(f".. Generated by doc/datasheet.py from the {label}, {sweep_label} and {draws_label}; edit the script, not this file.")
    add("")
    add("SuccessiveRampCapMeter datasheet")
    add("================================")
    add("")
    add("SuccessiveRampCapMeter is a charge-controlled capacitance front end for the built-in self-test of a")
    add("capacitive MEMS accelerometer, in IHP SG13G2 on sg13_lv devices, for 1.08 to 1.32 V and -40 to 85 C.")
    add("A 5-bit current DAC (50 nA LSB) charges the ramp node from ground to 0.3 V three times: with Cp alone,")
    add("with Cp and the on-chip Cref (500 fF cap_cmim), and with Cp and the MEMS capacitor Cx. The tester times")
    add("STOP against START in each phase and computes dC = Cx - Cref = (t2 - t1)/(t1 - t0) Cref. The current,")
    add("the threshold, the comparator's offset and constant delay, and injected charge common to the phases")
    add("cancel in the ratio. A synthesised sequencer runs the phases from a 10 MHz clock.")
    add("")
    add(f"Every transistor figure below comes from the {label} (the DAC array extracted from its layout, the")
    add(f"other blocks schematics with estimated wire loads, the phases run by the sequencer through co-simulation).")
    add(f"The model's figures at the three corners come from {sweep_label}, and its comparison with the")
    add("transistors at tt from the model bench of the same CI run. The mismatch spread behind the accuracy")
    add(f"comes from {draws_label}. Noise figures are estimates from .noise, because ngspice has no periodic")
    add("noise analysis.")
    add("")

    add("Main figures")
    add("------------")
    add("")
    rows = []
    rows.append(("Capacitance noise per ramp (fF rms)", "at most 1.5",
                 *(fmt(corners[c]["noise"], 3) for c in CORNERS), "noise, estimate"))
    rows.append(("dC error at -50, 0, +50 fF, worst (fF)", "within 4",
                 *(fmt(worst(corners[c]["dc_error"]), 3, True) for c in CORNERS), "frontend"))
    rows.append((f"dC error under mismatch, worst of {count} draws at -50 and +50 fF (fF)", "within 4",
                 *(fmt(mismatch_worst(corners[c]), 3, True) for c in CORNERS), "frontend, CI"))
    tt_draws, ff_draws = (draws[DRAW_POINTS[corner]] for corner in ("tt", "ff_hot"))
    rows.append((f"dC error sigma over {tt_draws['draws']} draws at +50 fF, ff_hot at 1.08 V (fF)", "",
                 fmt(tt_draws["sigma_ff"], 3), "", fmt(ff_draws["sigma_ff"], 3), "frontend, draws"))
    rows.append(("DNL, worst of 20 samples (LSB)", "within 0.5", *(fmt(corners[c]["dnl"], 3) for c in CORNERS), "dac"))
    rows.append(("INL, worst of 20 samples (LSB)", "within 0.75", *(fmt(corners[c]["inl"], 3) for c in CORNERS), "dac"))
    rows.append(("Comparator delay change, 0.6 to 1.0 V/us, timed from its own DC trip (ns)", "at most 3",
                 *(fmt(corners[c]["delay_change"]) for c in CORNERS), "cmpdelay, schematic"))
    rows.append(("Bias settling after power-up (us)", "at most 50",
                 *(fmt(corners[c]["startup"], 1) for c in CORNERS), "startup"))
    rows.append(("Supply current of the IP, code 20, one measurement (uA)", "at most 45", fmt(data["supply"], 1), "",
                 "", "supply"))
    rows.append(("Model less transistors, dC at +50 fF (fF)", "within 1.5", fmt(data["agreement"], 3, True), "", "",
                 "model"))
    add(table(("Figure", "Limit", "tt", "ss_cold", "ff_hot", "Bench"), rows))
    add("")
    add("The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs) and ff_hot (ff, 1.32 V,")
    add("85 C, passives bcs). The dC figures are at DAC code 20 (1.0 uA) with Cp = 1 pF and 100 fF of routing")
    add("on each of CX, REFTOP and DUMTOP. The comparator's offset, which cancels in the ratio, is left out")
    add("of the delay change.")
    add("")

    add("Pins")
    add("----")
    add("")
    add(table(("Pin", "Kind", "Function"), PINS))
    add("")
    add("The routing to the MEMS lies beyond the select switch, so it loads CX in phase 2 only and would read")
    add("as dC. Routing matched to it is placed on REFTOP and DUMTOP, so that every phase carries the same far")
    add("load, and never on RAMP.")
    add("")
    add("The sequencer's own ports are CLK, RST_N, GO and STOP in, and RST, SELR, SELX, START, READY, DONE and")
    add("ERR out (see the sequencer note).")
    add("")

    add("Block diagram")
    add("-------------")
    add("")
    add("::")
    add("")
    lines.extend("   " + line for line in DIAGRAM.splitlines())
    add("")
    add("The bias block sets I_REF from R_ext and feeds the DAC's sources through a 140 kOhm rhigh and a 6 pF")
    add("MOS capacitor, which with the units' own gates give a time constant of about 3 us.")
    add("dac_drive steers every bit to the dump node once the comparator trips, so each ramp stops in")
    add("hardware a few millivolts above the threshold. The switches hold RAMP at VSS while RST is high and")
    add("close exactly one select path in every phase (the dummy path in phase 0). The deselected far nets")
    add("are held at VREF while RST is low, so that the off select gates sit below their sources and leak")
    add("little, and at VSS while RST is high and while the IP is idle. At every START VREF supplies the far")
    add("nets a charge that differs by phase, so a reference behind a slow RC filter shifts dC and is not")
    add("supported.")
    add("")

    add("Supply current")
    add("--------------")
    add("")
    parts = data["supply_parts"]
    add(f"The supply bench of the {label} runs one measurement at tt, code 20 and 0 fF twice: the front end as")
    add("transistors (the REF resistor's current included), and the sequencer's routed netlist in a gate-level")
    add("simulation with the kit's cell models and the front end's STOP times. OpenSTA takes the logic's power")
    add("from that activity, the netlist's parasitics and the kit's typical Liberty. Both currents are means")
    add("from the first START to DONE.")
    add("")
    rows = [
        ("Analog blocks and REF resistor", fmt(parts["analog_ua"], 2), "transistors, extracted array"),
        ("Sequencer, clock tree", fmt(parts["logic_clock_ua"], 2), "routed netlist, typical Liberty"),
        ("Sequencer, registers", fmt(parts["logic_sequential_ua"], 2), "routed netlist, typical Liberty"),
        ("Sequencer, gates", fmt(parts["logic_combinational_ua"], 2), "routed netlist, typical Liberty"),
        ("Sequencer", fmt(parts["logic_ua"], 2), "routed netlist, typical Liberty"),
        ("Whole IP (limit 45)", fmt(parts["idd_ua"], 2), ""),
    ]
    add(table(("Part", "Current (uA)", "Source"), rows))
    add("")
    add("The sequencer's registers are clocked through the kit's clock gate only in the cycles where they can")
    add("change, so about eight of its 33 flip-flops see a clock edge in an average cycle of a measurement.")
    add("")

    add("Timing of a measurement")
    add("-----------------------")
    add("")
    add("After RST_N is released the sequencer waits 1024 cycles (102 us) before READY rises, twice the bias")
    add("filter's settling limit. On GO it runs three phases. Each phase holds RST for 4 cycles with the")
    add("phase's select set on the first and STOP checked in the last, then releases RST on the edge that")
    add("raises START, so RAMP never floats before its ramp. START stays high until STOP returns through a")
    add("two-flop synchroniser, or for at most 256 cycles. DONE rises after phase 2, or ERR after a timeout")
    add("or a STOP that is already high at the end of the reset. DONE rises 38 cycles after GO at tt.")
    add("")
    rows = []
    for corner in CORNERS:
        front = corners[corner]["frontend"]["50f"]
        rows.append((corner, fmt(front["t0_ns"], 1), fmt(front["t1_ns"], 1), fmt(front["t2_ns"], 1)))
    add(table(("Corner", "t0 (ns)", "t1 (ns)", "t2 (ns)"), rows))
    add("")
    add("The table gives START to STOP of each phase at +50 fF and code 20. The tester resolves about 0.3 ns")
    add("per fF at this code.")
    add("")
    add("The sequencer is synthesised and routed by the kit's stock OpenROAD flow at 10 MHz, and timed at the")
    add("slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate:")
    add("")
    rows = [(name, limit, fmt(row_values(data["values"], row, "tt")[0], digits))
            for name, limit, row, digits in SEQUENCER_ROWS]
    add(table(("Figure", "Limit", "Value"), rows))
    add("")

    add("DAC transfer")
    add("------------")
    add("")
    add("The DAC has 31 unit cells of 50 nA at tt, each a cascoded long-channel PMOS source with its own")
    add("steering pair, placed common-centroid with a full ring of dummies. The figure shows DNL and INL")
    add("against the end-point line for 20 mismatch samples at each corner.")
    add("")
    add(".. image:: figures/dac_linearity.png")
    add("")

    add("Error budget")
    add("------------")
    add("")
    add("The model predicts each crossing as t_k = t_d(S_k) + (C_k V_th - Q_k)/I + lag_k from block runs at the")
    add("corner (see the model note), and recovers dC with the tester's arithmetic. The table adds its terms")
    add("one after the other at code 20 and gives each one's share of the dC error at -100 and +100 fF. The")
    add("phase capacitances carry the far nets' imbalance and every load seen in one phase only.")
    add("")
    rows = []
    for name in [name for name, _ in BUDGET] + ["model total"]:
        rows.append((name, *(" / ".join(fmt(value * 1e15, 3, True) for value in corners[c]["budget"][name])
                             for c in CORNERS)))
    add(table(("Term, -100 / +100 fF (fF)", "tt", "ss_cold", "ff_hot"), rows))
    add("")
    model = data["model"]
    add(f"At tt and +50 fF the model's times are {fmt(model['t0_error_ns'], 2, True)}, "
        f"{fmt(model['t1_error_ns'], 2, True)} and {fmt(model['t2_error_ns'], 2, True)} ns from the")
    add(f"transistors', and its dC is {fmt(data['agreement'], 3, True)} fF from theirs. That residual is not one of")
    add("the modelled terms, and is carried below as a term of its own.")
    add("")
    add(".. image:: figures/model_check.png")
    add("")
    add(".. image:: figures/ramps_tt.png")
    add("")
    add(".. image:: figures/dc_error.png")
    add("")
    add("Under mismatch the three select paths no longer cancel in the ratio, and at 85 C the difference")
    add(f"between their off-leakage currents moves dC. CI runs {count} fixed-seed draws at -50 and +50 fF at every")
    add(f"corner. The seeds repeat at every step, so these are {count} draws at each of the two steps, and each")
    add(f"standard deviation below is taken over the {count} draws at one step. The low-supply row adds")
    add(f"{data['low_supply']['draws']} draws at ff, 85 C and 1.08 V, +50 fF.")
    add("")
    rows = []
    for corner in CORNERS:
        stats = corners[corner]["mismatch"]
        rows.append((corner, " / ".join(fmt(stats[(f"cx_step={step}",)]["sigma_ff"], 3) for step in MISMATCH_STEPS),
                     fmt(mismatch_worst(corners[corner]), 3, True)))
    low = data["low_supply"]
    rows.append(("ff_hot at 1.08 V", f"+50 fF: {fmt(low['sigma_ff'], 3)}", fmt(low["worst_ff"], 3, True)))
    add(table(("Corner", f"Sigma of {count} draws, -50 / +50 fF (fF)", "Worst (fF)"), rows))
    add("")
    add(f"So few draws give only a rough spread, and the accuracy below takes its spread from {draws_label},")
    add(f"which runs {tt_draws['draws']} draws of the whole front end at +50 fF at tt and at ff, 85 C and 1.08 V,")
    add("where the select network leaks most and the ramp current is lowest (see the front-end mismatch note):")
    add("")
    rows = []
    for corner in ("tt", "ff_hot"):
        point = draws[DRAW_POINTS[corner]]
        rows.append((point["title"], point["draws"], fmt(point["mean_ff"], 3, True), fmt(point["sigma_ff"], 3),
                     f"{fmt(point['worst_ff'], 3, True)} (seed {point['worst_seed']})", point["array"]))
    add(table(("Point", "Draws", "Mean (fF)", "Sigma (fF)", "Worst (fF)", "DAC array"), rows))
    add("")
    add(".. image:: figures/mismatch.png")
    add("")
    add("Cref's process tolerance is a gain term: every dC is scaled by the real Cref over the value the")
    add("tester assumes. The table reads Cref from the circuit's own capacitor at each corner (cap_cmim at")
    add("its bcs or wcs corner) against the nominal 500 fF. cap_cmim's temperature coefficients in the kit")
    add("(3.6 ppm/K and 0.002 ppm/K^2) move it by less than 0.03% over -40 to 85 C.")
    add("")
    rows = []
    for corner in CORNERS:
        entry = corners[corner]
        systematic, spread, gain = accuracy(entry, data["agreement"], sweep_rows, corner, sigma_of(entry, corner, draws))
        source = f"{count} draws, CI"
        if corner in DRAW_POINTS:
            point = draws[DRAW_POINTS[corner]]
            source = f"{point['draws']} draws" + (" at 1.08 V" if "vdd=1.08" in point["conditions"] else "")
        rows.append((corner, fmt(entry["cref"] * 1e15, 1), fmt(entry["gain"] * 100, 1, True), fmt(systematic, 2),
                     f"{fmt(spread, 2)} ({source})", fmt(systematic + spread + gain, 2), fmt(systematic + spread, 2)))
    add(table(("Corner", "Cref (fF)", "Gain (%)", "Systematic (fF)", "3 sigma mismatch (fF)",
               "Without calibration (fF)", "With calibration (fF)"), rows))
    add("")
    add("The accuracy is the worst error over steps of -100 to +100 fF. Systematic is the larger of the")
    add("transistors' worst error over their three steps and the model's worst over the sweep plus the")
    add("model's residual at tt. Without calibration the gain term adds its share at 100 fF. A one-point")
    add("calibration of Cref (one measurement of a known capacitance at test) removes the gain term, and")
    add("what is left is the systematic error and the mismatch spread. Noise is not included, see below.")
    add(f"The mismatch spread at tt and ff_hot is three standard deviations of {draws_label}, at ff_hot taken")
    add("at 1.08 V, where the same leakage moves dC most. No such run covers ss_cold, so its spread is three")
    add(f"times the larger of its two {count}-draw deviations in the {label}.")
    add("")

    add("Noise")
    add("-----")
    add("")
    add("The noise per ramp is the root sum of squares of the reset kT/C, the DAC's channel noise over the")
    add("ramp window, the bias filter's noise and the comparator's noise, each from .noise, for the worst of")
    add("the three phases. The comparator is read at its decision node and referred to its input by that")
    add("node's gain, so the noise of both its stages counts, each through its own band. dC takes three ramps,")
    add("so its noise is larger than one ramp's and falls with the square root of the number of measurements")
    add("averaged.")
    add("")
    rows = []
    for corner in CORNERS:
        terms = corners[corner]["noise_terms"]
        rows.append((corner, *(fmt(terms[name], 3) for name in figures.NOISE_TERMS), fmt(corners[corner]["noise"], 3)))
    add(table(("Corner", "Reset kT/C", "DAC", "Bias filter", "Comparator", "Per ramp (fF rms)"), rows))
    add("")
    rows = [(c, *(fmt(value * 1e15) for value in corners[c]["noise_dc"])) for c in CORNERS]
    add(table(("Corner", *(f"dC, {count} averaged (fF rms)" for count in AVERAGES)), rows))
    add("")
    add("The per-ramp terms are the noise bench's (worst phase, schematic estimate with the extracted array),")
    add("the dC figures the model's at code 20 and 0 fF. The comparator term is checked at tt by seeded")
    add(f"transients of the comparator with its own noise put back at both stages' inputs ({NOISE_CHECK}).")
    add("")
    add(".. image:: figures/noise_terms.png")
    add("")

    add("Layout")
    add("------")
    add("")
    add("The DAC array is drawn (71.2 x 180.5 um, a 13 x 5 grid of units in a ring of dummies, bit 0 at the")
    add("centre). DRC is clean and LVS matches, and the extracted array is simulated in every bench that holds")
    add("it. The other blocks are not drawn yet.")
    add("")
    add(".. image:: dac_array.png")
    add("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "capmeter"), help="signoff run folder")
    parser.add_argument("--label", required=True, help="the run that made the transistor figures")
    parser.add_argument("--runs", default=str(ROOT / "build" / "model" / "runs"), help="the model's corner runs")
    parser.add_argument("--sweep", default=str(ROOT / "build" / "model" / "sweep.csv"))
    parser.add_argument("--sweep-label", required=True, help="the run that made the model's figures")
    parser.add_argument("--mismatch", default=str(ROOT / "build" / "mismatch" / "summary.json"),
                        help="the summary of make mismatch")
    parser.add_argument("--mismatch-label", required=True, help="the run that made the mismatch draws")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder for datasheet.rst and its figures")
    args = parser.parse_args(argv)
    doc = Path(args.doc)
    out = doc / "figures"
    out.mkdir(parents=True, exist_ok=True)
    try:
        sweep_rows = figures.read_sweep(args.sweep)
        draws = read_draws(args.mismatch)
        data = gather(args.run, args.runs)
        text = document(data, args.label, args.sweep_label, sweep_rows, draws, args.mismatch_label)
        figures.plot_linearity(args.run, args.label, out / "dac_linearity.png")
        figures.plot_noise(args.run, args.label, out / "noise_terms.png")
        figures.plot_dc_error(args.run, args.label, sweep_rows, out / "dc_error.png")
        tt = Parameters.load(Path(args.run) / "spec" / "model" / "tt_cx_step_50f" / "model_parameters.json")
        measured = [data["model"][f"t{phase}_ns"] for phase in PHASES]
        plot_ramps(at_step(tt, 50e-15), measured, args.label, out / "ramps_tt.png")
        plot_model_check(data["model"], args.label, out / "model_check.png")
        figures.plot_mismatch(draws, [DRAW_POINTS[corner] for corner in ("tt", "ff_hot")], args.mismatch_label,
                              out / "mismatch.png")
    except (RunFolderError, ModelError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    (doc / "datasheet.rst").write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
