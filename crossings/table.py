"""The crossing runs' commands, and doc/crossings.rst from what the runs printed."""

import dataclasses
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from capmeter.runlog import LINE

CONFIG = "signoff/capmeter.toml"
LIMITS = "signoff/capmeter.limits.toml"
CROSSINGS = "crossings/capmeter_crossings.toml"
RUNS = Path("build/crossings/runs")
LOGS = Path("build/crossings/logs")
DOC = Path("doc/crossings.rst")

# CASES: configuration, corner, changed conditions
# The supply is named in every case, so that a row with a supply of its own (at = {vdd = ...})
# runs at the case's supply too and each bench leaves one run.
CASES = {
    "a": (CONFIG, "ff_hot", ["vdd=1.08"]),
    "b": (CROSSINGS, "ss_cold_bcs", ["vdd=1.08"]),
    "c": (CROSSINGS, "ff_hot_wcs", ["vdd=1.32"]),
    "d": (CONFIG, "ss_cold", ["temp=85", "vdd=1.08"]),
}

# BENCHES, each block's shortest, with their own options
# Every bench runs once at nominal devices, so --samples 0 leaves out the rows with mismatch samples.
BENCHES = {
    "switches": [],
    "drive": [],
    "cmpdelay": [],
    "startup": [],
    "dac": [],
    "noise": [],
    "frontend": ["--at", "cx_step=50f"],
    "farnets": ["--at", "cx_step=50f"],
}

# MENDED CASES, kept as rows of the project's own
MENDED = [
    "In case a, with the extracted array, RAMP stopped 9.6 mV above the threshold and leakage pulled it back "
    "through the threshold 1.5 us later while START was still high. STOP fell, the drive re-enabled the array "
    "and a second ramp began in phase 0, so the front end gave two STOP edges in one phase and no dC.",
    "A stop latch in dac_drive now holds every bit dumped from the first STOP until START falls. "
    "The case is kept as the row dc_error_ff_low_supply (ff_hot at 1.08 V, +50 fF), and the latch itself "
    "as drive_stop_held on the drive bench.",
]

SUMMARY_FIGURES = re.compile(r"\w+=[^,\s]+(, \w+=[^,\s]+)*( and \d+ more)?")


@dataclasses.dataclass
class Run:
    name: str
    case: str
    bench: str
    command: str
    state: str = "not run"
    reason: str = ""
    cpu: float = None
    tree: str = ""
    tree_moved: bool = False
    extracted: list = dataclasses.field(default_factory=list)
    figures: dict = dataclasses.field(default_factory=dict)
    verdicts: dict = dataclasses.field(default_factory=dict)


def arguments(case, bench):
    config, corner, changes = CASES[case]
    words = ["sim", config, bench, "--corner", corner]
    for change in changes:
        words += ["--at", change]
    return words + BENCHES[bench] + ["--samples", "0", "-j", "1", "--out", str(RUNS / f"{case}_{bench}")]


def run_names():
    return [(f"{case}_{bench}", case, bench) for bench in BENCHES for case in CASES]


def longest_first():
    return [(f"{case}_{bench}", case, bench) for bench in reversed(BENCHES) for case in CASES]


def read_toml(path):
    with open(ROOT / path, "rb") as stream:
        return tomllib.load(stream)


# LIMITS

def spec_rows():
    limits, config = read_toml(LIMITS), read_toml(CONFIG)
    every = {corner["name"] for corner in limits["corner"]}
    rows = {}
    for row in limits.get("spec", []) + config.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        only = row.get("corners")
        row = dict(row, only=sorted(only) if only and set(only) != every else None)
        rows.setdefault((bench, figure.lower()), []).append(row)
    return rows


def bounds(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at most {high:g}" if high is not None else f"at least {low:g}"


def limit_text(rows):
    words = []
    for row in rows:
        text = ("stretch " if row.get("stretch") else "") + bounds(row)
        if row["only"]:
            text += f" at {', '.join(row['only'])} only"
        words.append(f"{text} ({row['name']})")
    return "; ".join(words)


def within(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def judge(run, rows, values):
    """'missed', 'stretch missed', 'outside a row at fewer corners' or ''."""
    marks = set()
    for row in rows:
        if row["only"] and row.get("stretch"):
            continue
        verdict = run.verdicts.get(row["name"], "")
        bad = not all(within(row, value) for value in values) or verdict.startswith(("missed", "not measured"))
        if bad:
            marks.add("outside " + ", ".join(row["only"]) + " row" if row["only"] else "stretch missed" if row.get("stretch") else "missed")
    for mark in ["missed", "stretch missed"]:
        if mark in marks:
            return mark
    return min(marks, default="")


# RUNS

def read_run(name, case, bench):
    run = Run(name, case, bench, "signoff " + " ".join(arguments(case, bench)))
    log = LOGS / name
    if log.with_suffix(".cmd").exists():
        run.command = log.with_suffix(".cmd").read_text().strip()
    if not log.with_suffix(".rc").exists():
        return run
    run.state = "failed"
    text = log.with_suffix(".log").read_text(errors="replace") if log.with_suffix(".log").exists() else ""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    code = log.with_suffix(".rc").read_text().strip()
    if log.with_suffix(".time").exists():
        times = log.with_suffix(".time").read_text().split("\n")
        seconds = [line.split() for line in times if re.fullmatch(r"[\d.]+ [\d.]+ [\d.]+", line.strip())]
        if seconds:
            run.cpu = float(seconds[-1][1]) + float(seconds[-1][2])

    # tree state before and after the run
    if log.with_suffix(".tree").exists():
        run.tree = log.with_suffix(".tree").read_text().strip()
        after = log.with_suffix(".after")
        run.tree_moved = not after.exists() or after.read_text().strip() != run.tree

    # signoff's own summary of the run, and its row verdicts
    summary = next((line.split(": ", 1)[1] for line in lines if line.startswith(bench + " ") and ": " in line), None)
    for line in lines:
        if match := re.match(r"row (\S+), ([^:]+): ", line):
            run.verdicts[match[1]] = match[2]
    error = next((line for line in lines if line.startswith("SIGNOFF ERROR")), None)
    if error:
        run.reason = error
    elif code not in ("0", "1"):
        run.reason = f"signoff exited with {code}" + (f": {lines[-1]}" if lines else "")
    elif summary is None:
        run.reason = "signoff printed no summary of the run" + (f": {lines[-1]}" if lines else "")
    elif not SUMMARY_FIGURES.fullmatch(summary):
        run.reason = summary
    else:
        folders = sorted((RUNS / name / "spec" / bench).glob("*/run.log"))
        if len(folders) != 1:
            run.reason = f"expected one run.log under {RUNS / name / 'spec' / bench}, found {len(folders)}"
            return run
        # netlists/ holds CELL.schematic.spice for a schematic and CELL.spice for an extracted layout
        run.extracted = sorted(path.stem for path in (RUNS / name / "netlists").glob("*.spice")
                               if not path.name.endswith(".schematic.spice"))
        for path in [folders[0], folders[0].with_name("post.log")]:
            if path.exists():
                for line in path.read_text(errors="replace").splitlines():
                    if match := LINE.match(line):
                        try:
                            run.figures.setdefault(match[1].lower(), []).append(float(match[2]))
                        except ValueError:
                            continue
        run.state = "ran"
    return run


# TABLE

def number(value):
    return f"{value:.4g}"


def cell(run, rows, figure):
    if run.state != "ran":
        return "not run" if run.state == "not run" else "run failed", "failed"
    if figure not in run.figures:
        return "missing", "missing"
    values = run.figures[figure]
    text = number(values[0]) if len(set(values)) == 1 else f"{number(min(values))} .. {number(max(values))}"
    mark = judge(run, rows, values)
    if mark.startswith("outside"):
        return f"{text} ({mark})", mark
    return (f"**{text} {mark}**" if mark else text), mark


def run_line(run):
    if run.state == "not run":
        return "not run"
    if run.state == "failed":
        return f"failed: {run.reason}"
    commit, changes, content = tree_parts(run.tree)
    words = [f"ran on {commit}" + " with local changes" * bool(changes) + f" ({content})" * bool(changes and content)
             if commit else "ran"]
    words.append("extracted " + ", ".join(run.extracted) if run.extracted else "schematic")
    if run.tree_moved:
        words.append("tree changed during the run")
    if run.cpu is not None:
        words.append(f"{run.cpu:.1f} s CPU")
    return ", ".join(words)


def corner_facts():
    corners = {}
    for path in (LIMITS, CROSSINGS):
        corners |= {corner["name"]: corner for corner in read_toml(path)["corner"]}
    facts = {}
    for case, (config, name, changes) in CASES.items():
        corner = dict(corners[name])
        for change in changes:
            key, value = change.split("=", 1)
            corner[key] = float(value)
        passives = sorted({corner.get(part, "typ") for part in ("res", "cap", "hbt")})
        how = f"``{name}``" + "".join(f" at ``{change}``" for change in changes) + f" of ``{config}``"
        facts[case] = [case, corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", "/".join(passives), how]
    return facts


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines[-1] = lines[-1].rstrip()
        lines += [f"     - {entry}".rstrip() for entry in row[1:]]
    return lines


def tree_parts(tree):
    """Commit, changed files and content digest of a tree state as run.sh records it."""
    lines = tree.split("\n") if tree else [""]
    content = next((line.removeprefix("content ") for line in lines if line.startswith("content ")), "")
    changes = sorted({line[3:] for line in lines[1:] if not line.startswith("content ")})
    return lines[0], changes, content


def tree_lines(runs):
    trees = {}
    for run in runs:
        if run.tree:
            trees.setdefault(run.tree, []).append(run.name)
    lines = []
    for tree, names in trees.items():
        commit, changes, content = tree_parts(tree)
        which = "The runs" if len(names) == len(runs) else "The runs " + ", ".join(names)
        if changes:
            lines.append(f"{which} were made on commit {commit} with local changes to {', '.join(changes)}"
                         + f" (content digest {content})" * bool(content) + ".")
        else:
            lines.append(f"{which} were made on commit {commit} with no local changes to the files they read.")
    unknown = [run.name for run in runs if run.state != "not run" and not run.tree]
    if unknown:
        lines.append(f"No tree state was recorded for {', '.join(unknown)}.")
    moved = [run.name for run in runs if run.tree and run.tree_moved]
    if moved:
        lines.append(f"The tree changed while {', '.join(moved)} ran, so these runs may mix two states.")
    return lines


def write(runs):
    rows = spec_rows()
    cases = list(CASES)
    plain = [bench for bench, options in BENCHES.items() if not options]
    stepped = [bench for bench, options in BENCHES.items() if options]
    table, findings = [], []
    for bench in BENCHES:
        mine = {run.case: run for run in runs if run.bench == bench}
        figures = [figure for (owner, figure) in rows if owner == bench]
        for run in mine.values():
            figures += [figure for figure in run.figures if figure not in figures]
        table.append([f"**{bench}**", "command", "", ""] + [f"``{mine[case].command}``" for case in cases])
        table.append(["", "run", "", ""] + [run_line(mine[case]) for case in cases])
        for case in cases:
            if mine[case].state != "ran":
                findings.append((f"{case}, {bench}: {run_line(mine[case])}", True))
        for figure in figures:
            own = rows.get((bench, figure), [])
            units = sorted({row["unit"] for row in own if row.get("unit")})
            entries = []
            for case in cases:
                text, mark = cell(mine[case], own, figure)
                entries.append(text)
                if mark == "missing":
                    findings.append((f"{case}, {bench}: ``{figure}`` missing" + (f" ({limit_text(own)})" if own else ""), True))
                elif mark != "failed" and mark:
                    value = text.strip("*").removesuffix(f" {mark}").removesuffix(f" ({mark})")
                    findings.append((f"{case}, {bench}: ``{figure}`` = {value}, {mark}; {limit_text(own)}", mark == "missed"))
            table.append(["", f"``{figure}``", ", ".join(units), limit_text(own)] + entries)

    ran = [run for run in runs if run.cpu is not None]
    names = ", ".join(run.name for run in runs)
    lines = [
        f".. Generated by crossings/table.py from the runs {names} of crossings/run.sh"
        f" (make crossings), in {RUNS}/; edit the script, not this file.",
        "",
        "Crossings",
        "=========",
        "",
        "The three sign-off corners move the process, the supply, the temperature and the passives together.",
        "The slow corner (ss_cold) is ss at 1.08 V and -40 C with wcs passives, and the fast corner (ff_hot) is ff at 1.32 V and 85 C with bcs passives.",
        "Before the corners count as closed, we run each block's shortest bench once at the four crossings below, where those conditions part.",
        "These runs are made outside CI and are no sign-off.",
        "",
        *list_table(["Case", "Transistors", "VDD", "Temperature", "Passives", "Corner"],
                    [corner_facts()[case] for case in cases], [6, 12, 8, 12, 10, 52]),
        "",
        "Cases b and c set the passives against the transistors, so they need corners of their own.",
        f"The two corners are kept in ``{CROSSINGS}``, which includes ``{CONFIG}`` for the benches, the cells and the locked corners.",
        "That file is placed outside signoff/ so that CI does not run it.",
        "The HBT corner follows the passives, as in the locked corners.",
        "",
        "Runs",
        "----",
        "",
        f"The benches are {', '.join(plain[:-1])} and {plain[-1]} as they stand, and {' and '.join(stepped)} at a MEMS step of +50 fF (``--at cx_step=50f``).",
        "Every bench runs once, at nominal devices (``--samples 0``), so the rows with mismatch samples are left out of the runs.",
        "Each run is one ``signoff sim`` on one core, with one ngspice thread and signoff's fixed seed.",
        "``make crossings`` calls crossings/run.sh, which keeps two runs going at once (CROSSING_JOBS) and then calls crossings/table.py to write this file.",
        f"Each run's deck and logs are placed in {RUNS}/RUN/spec/BENCH/, and the output of signoff in {LOGS}/RUN.log.",
        "``crossings/run.sh a_frontend d_frontend`` repeats some runs alone and writes the table again.",
        "",
        "The limits are those of the specification's rows in signoff/capmeter.limits.toml and of the project's own rows in signoff/capmeter.toml.",
        "A figure that no row holds is printed with no limit.",
        "The table marks a value as follows:",
        "",
        "- missed: outside a row that holds at every corner, or reported missed by signoff in the run's own output.",
        "- stretch missed: the same for a stretch row, which gates nothing.",
        "- outside tt row: outside a row that the specification holds at tt alone, which gates nothing here.",
        "- missing: the run did not print the figure.",
        "- run failed, not run: the run gave no figures, so every figure it should have given fails.",
        "",
        "A row that the specification holds at fewer corners is listed with those corners.",
        "A row with mismatch samples (dnl, inl, dc_error_mismatch) holds the nominal figure to its limit.",
        "",
        "Results",
        "-------",
        "",
        *list_table(["Bench", "Figure", "Unit", "Limit"] + [f"Case {case}" for case in cases], table,
                    [8, 14, 6, 16] + [14] * len(cases)),
        "",
        "Findings",
        "--------",
        "",
    ]
    if findings:
        lines += ["These are the failed runs, missing figures and marked values of the table.", ""]
        lines += [f"- {finding}" for finding, _ in findings]
    else:
        lines.append("Every run ran, printed every figure and met every row that holds at every corner.")
    lines += [
        "",
        "Cases that broke a block",
        "------------------------",
        "",
        *MENDED,
        "",
        *tree_lines(runs),
    ]
    if ran:
        lines += ["", f"The {len(ran)} runs took {sum(run.cpu for run in ran) / 60:.1f} min of CPU."]
    DOC.write_text("\n".join(lines) + "\n")
    return findings


def main(argv):
    os.chdir(ROOT)
    if argv[1:] == ["commands"]:
        for name, case, bench in longest_first():
            print(name, *arguments(case, bench))
        return 0
    if argv[1:]:
        print("usage: table.py [commands]", file=sys.stderr)
        return 2
    runs = [read_run(name, case, bench) for name, case, bench in run_names()]
    findings = write(runs)
    print(f"wrote {DOC}: {len(findings)} findings")
    for finding, _ in findings:
        print("  " + finding.replace("``", ""))
    return 1 if any(failing for _, failing in findings) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
