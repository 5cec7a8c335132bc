"""Mean supply current of the whole IP over one measurement: the front end's transistors and the sequencer's routed netlist."""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from capmeter.frontend_post import SequenceError, evaluate
from capmeter.model_bench import FRONTEND, SimulationError, _number, simulate
from capmeter.recover import RecordError
from capmeter.runlog import RunLogError

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "supply" / "activity_tb.sv"
RTL = ROOT / "rtl" / "sequencer.sv"
FLOW_INPUTS = (RTL, ROOT / "flow" / "config.mk", ROOT / "flow" / "constraint.sdc")
RESULTS = Path("results") / "ihp-sg13g2" / "sequencer" / "base"
LIBERTY = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "verilog"
LIBERTY_VDD = 1.2
PERIOD_NS = 100.0
SCOPE = ("activity_tb", "dut")
FRONTEND_NEEDED = ([f"{name}{k}" for k in range(3) for name in ("start_rise", "stop_rise", "crossing", "stop_at_start")]
                   + ["idd_ua", "done_rise", "done_end", "err_end", "cref_f", "cx_f"])
GROUPS = ("sequential", "combinational", "clock", "macro", "pad")
UNITS = {"watts": 1.0, "w": 1.0, "mw": 1e-3, "uw": 1e-6, "nw": 1e-9, "pw": 1e-12}
TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SupplyError(RuntimeError):
    pass


# POWER REPORT

def read_power(text, source="power report"):
    """Total power of each group in watts from report_power's table."""
    units = re.findall(r"Power\s*\(\s*([A-Za-z]+)\s*\)", text)
    if len(units) != 1:
        raise SupplyError(f"{source}: no single unit line 'Power (...)' in the power table")
    scale = UNITS.get(units[0].lower())
    if scale is None:
        raise SupplyError(f"{source}: unknown power unit {units[0]!r}")
    row = re.compile(rf"^\s*(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")
    power = {}
    for line in text.splitlines():
        match = row.match(line)
        if match and match.group(1).lower() in GROUPS + ("total",):
            name = match.group(1).lower()
            if name in power:
                raise SupplyError(f"{source}: the row {name} appears twice")
            internal, switching, leakage, total = (float(match.group(k)) * scale for k in range(2, 6))
            if not math.isclose(internal + switching + leakage, total, rel_tol=1e-3, abs_tol=1e-15):
                raise SupplyError(f"{source}: the row {name} does not add up to its total")
            power[name] = total
    missing = [name for name in GROUPS + ("total",) if name not in power]
    if missing:
        raise SupplyError(f"{source}: no row for {', '.join(missing)}")
    if not math.isclose(sum(power[name] for name in GROUPS), power["total"], rel_tol=1e-3, abs_tol=1e-15):
        raise SupplyError(f"{source}: the groups do not add up to the total")
    if power["total"] <= 0:
        raise SupplyError(f"{source}: the total power is {power['total']:g} W")
    return power


def read_annotation(text, source="power report"):
    """Pins annotated from the VCD; any pin left to default activity is an error."""
    annotated = re.findall(r"^\s*vcd\s+(\d+)\s*$", text, re.MULTILINE)
    unannotated = re.findall(r"^\s*unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if len(annotated) != 1 or len(unannotated) != 1:
        raise SupplyError(f"{source}: no activity annotation summary")
    if int(annotated[0]) == 0:
        raise SupplyError(f"{source}: no pin took its activity from the VCD")
    if int(unannotated[0]) != 0:
        raise SupplyError(f"{source}: {unannotated[0]} pins have no activity from the VCD")
    return int(annotated[0])


# ACTIVITY FILE

def read_activity(text, scope=SCOPE, source="VCD"):
    """Start and end of the dump in seconds and the value changes after its first dump of values."""
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise SupplyError(f"{source}: no $enddefinitions")
    timescale = re.search(r"\$timescale\s+(\d+)\s*([a-z]+)\s+\$end", header)
    if not timescale or timescale.group(2) not in TIME_UNITS:
        raise SupplyError(f"{source}: no readable $timescale")
    tick = int(timescale.group(1)) * TIME_UNITS[timescale.group(2)]
    scopes = re.findall(r"\$scope\s+module\s+(\S+)\s+\$end", header)
    if list(scope) != scopes[:len(scope)]:
        raise SupplyError(f"{source}: the scope {'/'.join(scope)} is missing")
    codes = set(re.findall(r"\$var\s+\S+\s+\d+\s+(\S+)\s", header))
    if not codes:
        raise SupplyError(f"{source}: no variables")

    times, changes, in_dump = [], 0, False
    for line in body.splitlines()[1:]:
        line = line.strip()
        if not line or line.startswith("$comment"):
            continue
        if line.startswith("#"):
            if not re.fullmatch(r"#\d+", line):
                raise SupplyError(f"{source}: garbled time {line!r}")
            time = int(line[1:])
            if times and time < times[-1]:
                raise SupplyError(f"{source}: time runs back at {line}")
            times.append(time)
            continue
        if line in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff"):
            in_dump = True
            continue
        if line == "$end":
            in_dump = False
            continue
        match = re.fullmatch(r"[01xzXZ](\S+)|[bBrR]\S+\s+(\S+)", line)
        if not match or (match.group(1) or match.group(2)) not in codes:
            raise SupplyError(f"{source}: garbled value change {line!r}")
        if not times:
            raise SupplyError(f"{source}: a value change before the first time")
        if not in_dump:
            changes += 1
    if len(times) < 2:
        raise SupplyError(f"{source}: fewer than two times")
    if changes == 0:
        raise SupplyError(f"{source}: no activity in the window")
    return times[0] * tick, times[-1] * tick, changes


# FIGURES

def figures(analog_ua, power, vdd=LIBERTY_VDD):
    """The IP's current: the transistors' and the logic's power over the Liberty's supply."""
    logic_ua = power["total"] / vdd * 1e6
    return {
        "analog_ua": analog_ua,
        "logic_ua": logic_ua,
        "idd_ua": analog_ua + logic_ua,
        "logic_clock_ua": power["clock"] / vdd * 1e6,
        "logic_sequential_ua": power["sequential"] / vdd * 1e6,
        "logic_combinational_ua": power["combinational"] / vdd * 1e6,
    }


# RUNS

def _run(command, folder, log_name, env=None):
    with open(folder / log_name, "w") as log:
        code = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env).returncode
    if code != 0:
        # Icarus prints a "sorry" line for each of the kit models' ifnone paths.
        lines = (folder / log_name).read_text(errors="replace").splitlines()
        tail = [line for line in lines if "sorry: ifnone" not in line][-10:]
        raise SupplyError(f"{command[0]} exited with {code}; see {folder / log_name}:\n" + "\n".join(tail))
    return (folder / log_name).read_text(errors="replace")


def frontend(folder, cx_step):
    _, found = simulate("frontend", FRONTEND, folder, {"cx_step": repr(cx_step)}, FRONTEND_NEEDED)
    evaluate(found, float(os.environ["SIGNOFF_VDD"]))
    return found


def routed_netlist(folder):
    """The stock flow on the current RTL, in its own folder of this run."""
    work = folder / "flow"
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(work))
    _run([str(ROOT / "flow" / "seqflow.sh")], work, "seqflow.log", env)
    results = work / RESULTS
    netlist, parasitics = results / "6_final.v", results / "6_final.spef"
    check_fresh((netlist, parasitics), FLOW_INPUTS)
    return netlist, parasitics


def check_fresh(outputs, inputs):
    """Every output exists, is not empty and is newer than every input."""
    for path in outputs:
        if not path.is_file() or path.stat().st_size == 0:
            raise SupplyError(f"{path} is missing or empty")
    newest = max(path.stat().st_mtime for path in inputs)
    for path in outputs:
        if path.stat().st_mtime < newest:
            raise SupplyError(f"{path} is older than {', '.join(path.name for path in inputs)}")


def gate_run(folder, name, sources, ramps_ns):
    """One measurement in Icarus; returns the log of outputs and the window in seconds."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ["PDK_ROOT"]) / CELL_MODELS
    parameters = [f"-Pactivity_tb.PERIOD={PERIOD_NS}"]
    parameters += [f"-Pactivity_tb.RAMP{k}={ramp:.4f}" for k, ramp in enumerate(ramps_ns)]
    _run(["iverilog", "-g2012", "-s", "activity_tb", "-o", "activity.vvp", *parameters,
          "-l", str(models / "sg13g2_stdcell.v"), "-l", str(models / "sg13g2_udp.v"),
          *map(str, sources), str(TESTBENCH)], work, "compile.log")
    text = _run(["vvp", "-n", "activity.vvp"], work, "run.log")
    values = {}
    for key in ("window_start_ns", "window_end_ns", "starts", "done", "err"):
        found = re.findall(rf"^{key} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise SupplyError(f"{work / 'run.log'}: no single line '{key} = ...'")
        values[key] = found[0]
    if (values["starts"], values["done"], values["err"]) != ("3", "1", "0"):
        raise SupplyError(f"{work / 'run.log'}: the measurement did not end with three ramps and DONE")
    outputs = [line for line in text.splitlines() if line.startswith("outputs ")]
    window = (float(values["window_start_ns"]) * 1e-9, float(values["window_end_ns"]) * 1e-9)
    return outputs, window, work / "activity.vcd"


def power_run(folder, netlist, parasitics, activity):
    work = folder / "power"
    work.mkdir(parents=True, exist_ok=True)
    liberty = Path(os.environ["PDK_ROOT"]) / LIBERTY
    script = f"""read_liberty {liberty}
read_verilog {netlist}
link_design sequencer
read_spef {parasitics}
create_clock -name clk -period {PERIOD_NS} [get_ports clk]
set_propagated_clock [all_clocks]
read_vcd -scope {'/'.join(SCOPE)} {activity}
report_activity_annotation
report_power -digits 6
"""
    (work / "power.tcl").write_text(script)
    return _run(["sta", "-no_init", "-exit", "power.tcl"], work, "power.log")


def measure(folder):
    missing = [tool for tool in ("ngspice", "iverilog", "vvp", "sta") if shutil.which(tool) is None]
    if missing:
        raise SupplyError(f"{', '.join(missing)} not installed")
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not math.isclose(vdd, LIBERTY_VDD, abs_tol=1e-9):
        raise SupplyError(f"VDD is {vdd} V, and the logic's power comes from the typical Liberty at {LIBERTY_VDD} V")
    cx_step = _number(os.environ.get("SIGNOFF_CX_STEP", "0"))

    with ThreadPoolExecutor(max_workers=2) as pool:
        analog = pool.submit(frontend, folder, cx_step)
        flow = pool.submit(routed_netlist, folder)
        found = analog.result()
        netlist, parasitics = flow.result()

    ramps_ns = [found[f"crossing{k}"] * 1e9 for k in range(3)]
    reference, _, _ = gate_run(folder, "rtl", [RTL], ramps_ns)
    outputs, window, activity = gate_run(folder, "gate", [netlist], ramps_ns)
    if not reference or outputs != reference:
        raise SupplyError("the routed netlist's outputs differ from the RTL's in the same measurement")
    analog_window = found["done_rise"] - found["start_rise0"]
    if abs((window[1] - window[0]) - analog_window) > PERIOD_NS * 1e-9 / 2:
        raise SupplyError(f"the gate-level window of {(window[1] - window[0]) * 1e6:.3f} us is not the front end's "
                          f"{analog_window * 1e6:.3f} us")

    if not activity.is_file():
        raise SupplyError(f"the gate-level run wrote no {activity}")
    start, end, _ = read_activity(activity.read_text(errors="replace"), source=str(activity))
    if not (math.isclose(start, window[0], abs_tol=1e-12) and math.isclose(end, window[1], abs_tol=1e-12)):
        raise SupplyError(f"{activity} spans {start:g} to {end:g} s, not the measurement")
    report = power_run(folder, netlist, parasitics, activity)
    read_annotation(report, str(folder / "power" / "power.log"))
    result = figures(found["idd_ua"], read_power(report, str(folder / "power" / "power.log")))
    result["window_us"] = (window[1] - window[0]) * 1e6
    result["analog_window_us"] = analog_window * 1e6
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    try:
        result = measure(folder)
    except (SupplyError, SimulationError, RunLogError, SequenceError, RecordError, OSError, KeyError, ValueError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
