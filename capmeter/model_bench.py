"""Block runs for the model at signoff's corner, the model, and the transistor front end beside it."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from capmeter.frontend_post import NEEDED as FRONTEND_NEEDED
from capmeter.frontend_post import evaluate
from capmeter.model import Parameters, figures, predict, times
from capmeter.noise_post import read_spectrum, transfer
from capmeter.runlog import RunLogError, run_figures

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
FRONTEND = ROOT / "benches" / "frontend.sp"
SLOPES = (0.06e6, 0.1e6, 0.17e6, 0.3e6, 0.5e6, 0.8e6, 1.3e6, 2.0e6)
LEVELS = (0, 1, 2, 3, 4, 5)
NOISE_CODE = 20
JOBS = 2
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
ABORTED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix",
                     re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# DECK ASSEMBLY

def _subcircuits(netlist):
    names = set()
    for line in Path(netlist).read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            names.add(fields[1].lower())
    return names


def _body(path, supplied, seen):
    """A deck's lines with signoff's cells dropped and the project's other cells inlined."""
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = (path.parent / match.group(1)).resolve()
            if target.parent == ROOT / "cells":
                if target.stem.lower() not in supplied:
                    lines += _body(target, supplied, seen)
                continue
            lines.append(f'.include "{target}"')
        elif line.strip().lower().startswith(".lib "):
            continue
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def assemble(deck, header, netlist, params=None, extra=()):
    """Title, signoff's header and cells, the deck, and the header's parameters again at the end."""
    text = Path(deck).read_text().splitlines()
    header_lines = Path(header).read_text().splitlines()
    overrides = [line for line in header_lines if line.strip().lower().startswith(".param")]
    overrides += [f".param {name}={value}" for name, value in (params or {}).items()]
    overrides += list(extra)
    if any(re.match(r"\.option\s+seed=", line, re.IGNORECASE) for line in extra):
        # ngspice keeps the first seed it reads, so the header's own gives way
        header_lines = [re.sub(r"\bseed=\S+\s*", "", line) if line.lower().startswith(".option") else line
                        for line in header_lines]
    body = _body(deck, _subcircuits(netlist), set())[1:]
    while body and not body[-1].strip():
        body.pop()
    if not body or body[-1].strip().lower() != ".end":
        raise SimulationError(f"{deck} does not end with .end")
    return "\n".join([text[0], *header_lines, f'.include "{netlist}"', *body[:-1], *overrides, ".end", ""])


def _spiceinit():
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {models / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def simulate(name, deck, folder, params=None, needed=(), extra=()):
    """Run one assembled deck in its own folder; any ngspice error or missing figure fails."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(_spiceinit())
    (folder / "run.sp").write_text(assemble(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], params, extra))
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"{name}: ngspice exited with {code}; see {folder / 'run.log'}")
    aborted = ABORTED.search(text)
    if aborted:
        raise SimulationError(f"{name}: {aborted.group(0).strip()!r} in {folder / 'run.log'}")
    try:
        return folder, run_figures(needed, folder)
    except RunLogError as error:
        raise SimulationError(f"{name}: {error}") from None


# BLOCK RUNS

def _comparator(folder, slope):
    tag = f"comparator_{slope * 1e-6:.2f}".replace(".", "p")
    _, found = simulate(tag, DECKS / "comparator.sp", folder, {"slope": f"{slope:.6g}"},
                        ["v_trip_mv", "delay_ns", "decision_ns", "out2_slope_v_us"])
    return found


def _switches(folder):
    _, found = simulate("switches", DECKS / "switches.sp", folder,
                        needed=["cref_f"] + [f"{name}{k}_{unit}" for k in range(3)
                                             for name, unit in (("ron", "ohm"), ("cfar", "ff"), ("leak", "na"))])
    return found


def _phases(folder):
    needed = [f"{kind}_phase{k}_{level}" for kind in ("c", "i") for k in range(3) for level in LEVELS]
    _, found = simulate("phases", DECKS / "phases.sp", folder, needed=needed)
    return found


def _injection(folder):
    needed = [f"{name}{k}{unit}" for k in range(3) for name, unit in
              (("v_hold", "_mv"), ("v_release", "_mv"), ("v_start", "_mv"), ("stop_high", ""))]
    _, found = simulate("injection", DECKS / "injection.sp", folder, needed=needed)
    return found


def _dac(folder):
    needed = [f"dac_code{code}_{unit}" for code in range(1, 32) for unit in ("na", "ns")]
    _, found = simulate("dac", DECKS / "dac.sp", folder, needed=needed)
    return found


def _noise(folder):
    path, found = simulate("noise", DECKS / "noise.sp", folder, needed=["idac", "gm_array", "trip_mv"])
    names = ("charge_noise.txt", "vbp_noise.txt", "comparator_inoise.txt", "comparator_onoise.txt",
             "first_inoise.txt", "first_onoise.txt")
    spectra = [read_spectrum(path / name) for name in names]
    return found, spectra


def _frontend(folder):
    path, found = simulate("frontend", FRONTEND, folder, needed=FRONTEND_NEEDED)
    return evaluate(found, float(os.environ["SIGNOFF_VDD"]))


def _code_fit(dac, code):
    """Current into 0 V and output conductance over the ramp."""
    return dac[f"dac_code{code}_na"] * 1e-9, dac[f"dac_code{code}_ns"] * 1e-9


def parameters(blocks, noise_figures, spectra):
    comparators = blocks["comparator"]
    trips = [found["v_trip_mv"] for found in comparators]
    switches = blocks["switches"]
    phases = blocks["phases"]
    injection = blocks["injection"]
    dac = blocks["dac"]
    for phase in range(3):
        if injection[f"stop_high{phase}"] > float(os.environ["SIGNOFF_VDD"]) / 2:
            raise SimulationError(f"injection run: STOP rose in phase {phase} before the ramp was measured")
    current, conductance = _code_fit(dac, 20)
    cap = tuple(float(np.mean([phases[f"c_phase{k}_{level}"] for level in LEVELS])) * 1e-15 for k in range(3))
    for k in range(3):
        if min(phases[f"i_phase{k}_{level}"] for level in LEVELS) * 1e-9 < 0.5 * current:
            raise SimulationError(f"phase capacitance run: the array is not feeding RAMP in phase {k}")
    q_release = tuple(cap[k] * (injection[f"v_release{k}_mv"] - injection[f"v_hold{k}_mv"]) * 1e-3 for k in range(3))
    q_start = tuple(cap[k] * (injection[f"v_start{k}_mv"] - injection[f"v_release{k}_mv"]) * 1e-3 for k in range(3))
    table = tuple((code, *_code_fit(dac, code)) for code in range(1, 32))
    freq = spectra[0][0]
    for other in spectra[1:]:
        if len(other[0]) != len(freq) or not np.allclose(other[0], freq):
            raise SimulationError("noise run: the spectra are not on one frequency grid")
    _, comparator_shape, comparator_gain = transfer(spectra[2], spectra[3])
    _, first_shape, first_gain = transfer(spectra[4], spectra[5])
    return Parameters(
        corner=os.environ["SIGNOFF_CORNER"],
        temp_c=float(os.environ["SIGNOFF_TEMP"]),
        cx_step=_number(os.environ.get("SIGNOFF_CX_STEP", "0")),
        v_th=float(np.mean(trips)) * 1e-3,
        slopes=SLOPES,
        delays=tuple(found["delay_ns"] * 1e-9 for found in comparators),
        decision_times=tuple(found["decision_ns"] * 1e-9 for found in comparators),
        decision_slopes=tuple(found["out2_slope_v_us"] * 1e6 for found in comparators),
        code=20,
        current=current,
        conductance=conductance,
        cap=cap,
        cref=switches["cref_f"],
        ron=tuple(switches[f"ron{k}_ohm"] for k in range(3)),
        c_far=tuple(switches[f"cfar{k}_ff"] * 1e-15 for k in range(3)),
        q_release=q_release,
        q_start=q_start,
        noise_code=NOISE_CODE,
        gm_array=noise_figures["gm_array"],
        freq=_floats(freq),
        charge_psd=_floats(spectra[0][1]),
        vbp_psd=_floats(spectra[1][1]),
        comparator_psd=_floats(spectra[2][1]),
        comparator_transfer=_floats(comparator_shape),
        comparator_gain=float(np.sqrt(comparator_gain)),
        first_stage_psd=_floats(spectra[4][1]),
        first_stage_transfer=_floats(first_shape),
        first_stage_gain=float(np.sqrt(first_gain)),
        leak=tuple(switches[f"leak{k}_na"] * 1e-9 for k in range(3)),
        code_table=table,
    )


def _floats(values):
    return tuple(float(value) for value in values)


def _number(text):
    text = text.strip().lower()
    if text and text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


def run(folder, with_frontend=True):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        frontend = pool.submit(_frontend, folder) if with_frontend else None
        comparators = [pool.submit(_comparator, folder, slope) for slope in SLOPES]
        others = {name: pool.submit(task, folder) for name, task in
                  (("switches", _switches), ("phases", _phases), ("injection", _injection), ("dac", _dac))}
        noise = pool.submit(_noise, folder)
        blocks = {"comparator": [job.result() for job in comparators]}
        blocks.update({name: job.result() for name, job in others.items()})
        noise_figures, spectra = noise.result()
        transistors = frontend.result() if frontend else None
    return parameters(blocks, noise_figures, spectra), transistors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks-only", action="store_true",
                        help="block runs and the model alone, without the transistor front end")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        params, transistors = run(folder, not args.blocks_only)
        params.save(folder / "model_parameters.json")
        result = figures(params)
    except (SimulationError, RunLogError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if transistors:
        modelled = times(params)
        for phase in range(3):
            result[f"t{phase}_ns"] = transistors[f"t{phase}_ns"]
            result[f"t{phase}_error_ns"] = modelled[phase] * 1e9 - transistors[f"t{phase}_ns"]
        result["frontend_dc_ff"] = transistors["dc_ff"]
        result["agreement_ff"] = predict(params).dc * 1e15 - transistors["dc_ff"]
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
