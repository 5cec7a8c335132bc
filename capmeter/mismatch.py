"""Statistics over fixed-seed mismatch draws of the front end, from the runs of make mismatch."""

import argparse
import csv
import json
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/outside_ci.toml"
CI_CONFIG = "signoff/capmeter.toml"
CI_ROWS = ("dc_error_mismatch", "dc_error_mismatch_low_supply")
FIGURE = "dc_error_ff"
PAGE = "doc/mismatch.rst"
SUMMARY = "summary.json"

# values.csv holds the figure as the post script printed it, to four decimals
AGREEMENT_FF = 1e-3

SEED = re.compile(r"^\s*\.option\b.*\bseed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)
VERDICT = re.compile(r"^row (\S+), ([^:]+): (.*)$")
TIMES = re.compile(r"^\s*([\d.]+) ([\d.]+) ([\d.]+)\s*$")


class MismatchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    name: str
    corner: str
    conditions: tuple
    bench: str
    row: str
    title: str


POINTS = (
    Point("tt", "tt", ("cx_step=50f",), "mismatchtt", "mismatch_tt", "tt, +50 fF"),
    Point("ff_hot_1v08", "ff_hot", ("vdd=1.08", "cx_step=50f"), "mismatchff", "mismatch_ff_low_supply",
          "ff, 85 C, 1.08 V, +50 fF"),
)


def arguments(point, samples, jobs, out):
    words = ["sim", CONFIG, point.bench, "--corner", point.corner]
    for condition in point.conditions:
        words += ["--at", condition]
    return words + ["--samples", str(samples), "-j", str(jobs), "--out", f"{out}/{point.name}"]


# READING ONE RUN FOLDER

@dataclass(frozen=True)
class Where:
    corner: str
    conditions: frozenset
    sample: int
    text: str

    def folder(self):
        """signoff's folder name of the run, 'ff_hot_cx_step_50f_vdd_1.08_sample_3'."""
        return "_".join(self.text.split()).replace("=", "_")


def parse_where(where):
    """'ff_hot cx_step=50f vdd=1.08 sample 3' as a Where; a nominal point has sample None."""
    words = where.split()
    if not words or "=" in words[0]:
        raise MismatchError(f"no corner in {where!r}")
    sample = None
    if len(words) >= 2 and words[-2] == "sample":
        if not words[-1].isdigit():
            raise MismatchError(f"garbled sample in {where!r}")
        sample = int(words[-1])
        words = words[:-2]
    if any(word.count("=") != 1 for word in words[1:]):
        raise MismatchError(f"garbled condition in {where!r}")
    return Where(words[0], frozenset(words[1:]), sample, " ".join(where.split()))


def read_values(run):
    """spec/values.csv of a signoff run as (row, where, value)."""
    path = Path(run) / "spec" / "values.csv"
    if not path.exists():
        raise MismatchError(f"{path} is missing")
    rows = []
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MismatchError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MismatchError(f"{path}: unreadable value in {record}") from None
            if not math.isfinite(value):
                raise MismatchError(f"{path}: {record['row']} at {record['where']} is {value}")
            rows.append((record["row"], record["where"], value))
    return rows


def read_seed(folder):
    path = folder / "run.sp"
    if not path.exists():
        raise MismatchError(f"{path} is missing")
    seeds = set(SEED.findall(path.read_text(errors="replace")))
    if len(seeds) != 1:
        raise MismatchError(f"{path} sets {len(seeds)} seeds, not one")
    return int(seeds.pop())


def read_figure(folder, name=FIGURE):
    """The one value printed as 'name = number' in the run's logs; a garbled or second value fails."""
    pattern = re.compile(rf"^\s*{name}\s*=\s*(\S*)", re.IGNORECASE)
    found = []
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = pattern.match(line)
            if not match:
                continue
            try:
                value = float(match.group(1))
            except ValueError:
                raise MismatchError(f"{path}: garbled line {line.strip()!r}") from None
            if not math.isfinite(value):
                raise MismatchError(f"{path}: {name} is {value}")
            found.append(value)
    if not found:
        raise MismatchError(f"{folder} lacks {name}")
    if len(set(found)) > 1:
        raise MismatchError(f"{folder} prints {name} {len(found)} times with different values")
    return found[0]


@dataclass
class Draw:
    where: Where
    seed: int
    value: float


def collect(run, row, bench):
    """Every draw of a row in a run folder, each checked against its own run's logs and seed."""
    run = Path(run)
    draws = []
    for name, where, value in read_values(run):
        if name != row:
            continue
        place = parse_where(where)
        if place.sample is None:
            raise MismatchError(f"{row} at {where} is no mismatch sample")
        folder = run / "spec" / bench / place.folder()
        if not folder.is_dir():
            raise MismatchError(f"{folder} is missing for {row} at {where}")
        printed = read_figure(folder)
        if abs(printed - value) > AGREEMENT_FF:
            raise MismatchError(f"{folder} printed {printed} but values.csv holds {value}")
        draws.append(Draw(place, read_seed(folder), value))
    if not draws:
        raise MismatchError(f"{run} holds no values of {row}")

    # A sample folder that signoff judged nothing from is a void run
    judged = {draw.where.folder() for draw in draws}
    for folder in sorted((run / "spec" / bench).glob("*_sample_*")):
        if folder.name not in judged:
            raise MismatchError(f"{folder} gave no value of {row}: signoff voided the run")
    return draws


def by_point(draws):
    """Draws grouped by corner and conditions, a step included, with each seed once a point."""
    points = {}
    for draw in draws:
        key = (draw.where.corner, draw.where.conditions)
        seeds = points.setdefault(key, {})
        if draw.seed in seeds:
            raise MismatchError(f"seed {draw.seed} appears twice at {draw.where.corner} "
                                f"{' '.join(sorted(draw.where.conditions))}")
        seeds[draw.seed] = draw.value
    return points


def expect_samples(draws, samples):
    """Each point must hold samples 1 to N, so that a run that never ran is a missing draw."""
    present = {}
    for draw in draws:
        present.setdefault((draw.where.corner, draw.where.conditions), set()).add(draw.where.sample)
    for (corner, conditions), found in present.items():
        missing = sorted(set(range(1, samples + 1)) - found)
        extra = sorted(found - set(range(1, samples + 1)))
        if missing or extra:
            words = " ".join(sorted(conditions))
            raise MismatchError(f"{corner} {words}: draws {missing} missing" + (f", {extra} unexpected" if extra else ""))


# STATISTICS

def worst(values):
    """The value of largest magnitude, sign kept."""
    return max(values, key=abs)


def summarise(seeds):
    """Mean, standard deviation and worst draw of {seed: value}, which holds one value a draw."""
    if len(seeds) < 2:
        raise MismatchError(f"{len(seeds)} draw gives no standard deviation")
    values = list(seeds.values())
    extreme = worst(values)
    return {
        "draws": len(values),
        "mean_ff": statistics.fmean(values),
        "sigma_ff": statistics.stdev(values),
        "worst_ff": extreme,
        "worst_seed": next(seed for seed, value in seeds.items() if value == extreme),
    }


# RUN RECORDS OF MAKE MISMATCH

@dataclass
class Result:
    point: Point
    command: str = ""
    exit_code: str = ""
    commit: str = ""
    changes: list = field(default_factory=list)
    extracted: bool = False
    cpu_s: float = None
    runs: int = 0
    seeds: dict = field(default_factory=dict)
    stats: dict = None
    verdicts: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)


def read_text(path):
    if not path.exists():
        raise MismatchError(f"{path} is missing")
    return path.read_text(errors="replace")


def read_cpu(path):
    lines = [TIMES.match(line) for line in read_text(path).splitlines()]
    lines = [match for match in lines if match]
    if not lines:
        raise MismatchError(f"{path} holds no time")
    return float(lines[-1].group(2)) + float(lines[-1].group(3))


def read_verdicts(text, rows):
    verdicts = {}
    for line in text.splitlines():
        match = VERDICT.match(line.strip())
        if match and match.group(1) in rows:
            verdicts[match.group(1)] = (match.group(2), match.group(3))
    return verdicts


def read_point(out, point, samples):
    """One point's run, with every failure kept in the result rather than raised."""
    result = Result(point)
    run = out / point.name
    try:
        result.command = read_text(out / f"{point.name}.cmd").strip()
        result.exit_code = read_text(out / f"{point.name}.rc").strip()
        tree = read_text(out / f"{point.name}.tree").splitlines()
        result.commit = tree[0].strip() if tree else ""
        result.changes = sorted({line[3:].strip() for line in tree[1:] if line.strip()})
        log = read_text(out / f"{point.name}.log")
        result.cpu_s = read_cpu(out / f"{point.name}.time")
    except MismatchError as error:
        result.failures.append(str(error))
        return result

    rows = (point.row, point.row + "_sigma")
    result.verdicts = read_verdicts(log, rows)
    for row in rows:
        if row not in result.verdicts:
            result.failures.append(f"signoff printed no verdict on {row}")
    result.failures += [line.strip() for line in log.splitlines() if re.search(r"\bruns? failed\b", line)]
    if result.exit_code not in ("0", "1"):
        result.failures.append(f"signoff exited with {result.exit_code}")

    netlists = run / "netlists"
    result.extracted = (netlists / "dac_array.spice").exists() and not (netlists / "dac_array.schematic.spice").exists()
    result.runs = len(list((run / "spec" / point.bench).glob("*_sample_*")))
    try:
        draws = collect(run, point.row, point.bench)
        expect_samples(draws, samples)
        points = by_point(draws)
        key = (point.corner, frozenset(point.conditions))
        if set(points) != {key}:
            raise MismatchError(f"{run} holds draws at {sorted(points)} instead of {point.corner} {' '.join(point.conditions)}")
        result.seeds = dict(sorted(points[key].items()))
        result.stats = summarise(result.seeds)
    except MismatchError as error:
        result.failures.append(str(error))
    return result


def met(verdict):
    return verdict is not None and verdict[0].startswith("met")


# TARGETS (from the rows that signoff judges)

def rows_of(path):
    with open(ROOT / path, "rb") as stream:
        return {row["name"]: row for row in tomllib.load(stream).get("spec", [])}


def targets():
    draws, ci = rows_of(CONFIG), rows_of(CI_CONFIG)
    found = {}
    for point in POINTS:
        for name in (point.row, point.row + "_sigma"):
            if name not in draws:
                raise MismatchError(f"{CONFIG} has no row {name}")
        found[point.name] = (draws[point.row + "_sigma"]["max"], draws[point.row]["max"])
    for name in CI_ROWS:
        if name not in ci:
            raise MismatchError(f"{CI_CONFIG} has no row {name}")
    limits = {ci[name]["max"] for name in CI_ROWS}
    if len(limits) != 1:
        raise MismatchError(f"the CI mismatch rows have different limits {sorted(limits)}")
    return found, limits.pop()


# PAGE AND SUMMARY

def table(heads, rows):
    cells = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(head), *(len(row[column]) for row in cells)) for column, head in enumerate(heads)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(head.ljust(width) for head, width in zip(heads, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells]
    lines.append(rule)
    return lines


def verdict_text(verdict):
    return "no verdict" if verdict is None else verdict[0].replace(" on the schematic", "")


def page(results, samples, limits, ci_limit):
    lines = [
        ".. Generated by capmeter/mismatch.py (make mismatch) from the runs in build/mismatch/; "
        "edit the script, not this file.",
        "",
        "Front-end mismatch",
        "==================",
        "",
        "Under mismatch the three select paths of the switches no longer cancel in the ratio, and at 85 C",
        "the difference between their off-leakage currents moves dC. We run fixed-seed mismatch draws of the",
        "whole front end, its phases run by the sequencer through co-simulation, at +50 fF and code 20 at two",
        "points: tt, and ff at 85 C with 1.08 V, where the select network leaks most and the ramp current is",
        "lowest. Each draw is one run and gives one dC error, so every statistic below is over independent",
        "draws. The standard deviation is the sample's (over N - 1), and the worst draw keeps its sign.",
        "",
        "Targets",
        "-------",
        "",
        "We hold the draws to these targets, which leave room below the specification's limit:",
        "",
    ]
    rows = [row for point in POINTS for row in (point.row, point.row + "_sigma")]
    for point in POINTS:
        sigma, draw = limits[point.name]
        lines.append(f"- {point.title}: standard deviation at most {sigma:g} fF, and every draw within {draw:g} fF.")
    lines += [
        f"- Every draw of the CI rows {' and '.join(CI_ROWS)} within {ci_limit:g} fF, the specification's",
        "  limit on the dC error.",
        "",
        f"The first two are rows of {CONFIG} that signoff judges in these runs ({', '.join(rows)}),",
        "and the verdicts below are its own. The CI rows run 5 draws at tt, ss_cold and ff_hot and are judged",
        "in CI, not here.",
        "",
        "Results",
        "-------",
        "",
    ]
    rows = []
    for result in results:
        stats = result.stats
        sigma_verdict = verdict_text(result.verdicts.get(result.point.row + "_sigma"))
        draw_verdict = verdict_text(result.verdicts.get(result.point.row))
        if stats:
            rows.append((result.point.title, f"{stats['draws']} of {samples}", f"{stats['mean_ff']:+.3f}",
                         f"{stats['sigma_ff']:.3f}", f"{stats['worst_ff']:+.3f} (seed {stats['worst_seed']})",
                         sigma_verdict, draw_verdict))
        else:
            rows.append((result.point.title, f"failed of {samples}", "", "", "", sigma_verdict, draw_verdict))
    lines += table(("Point", "Draws", "Mean (fF)", "Sigma (fF)", "Worst (fF)", "Sigma target", "Draw target"), rows)
    lines += [""]

    lines += [
        "Runs",
        "----",
        "",
        "``make mismatch`` runs one signoff command a point, and capmeter/mismatch.py writes this page and a",
        "summary for the datasheet from their folders in build/mismatch/. MISMATCH_SAMPLES sets the number of",
        "draws (30 unless given), and MISMATCH_JOBS the runs at once (3). The commands were:",
        "",
        "::",
        "",
    ]
    lines += [f"   {result.command or 'not recorded'}" for result in results]
    lines += [""]
    rows = []
    for result in results:
        per_draw = f"{result.cpu_s / result.runs:.0f}" if result.cpu_s is not None and result.runs else "unknown"
        array = "extracted" if result.extracted else "schematic"
        commit = (result.commit or "unknown") + (" with local changes" if result.changes else "")
        rows.append((result.point.title, commit, array, result.runs, per_draw))
    lines += table(("Point", "Commit", "DAC array", "Runs", "CPU a run (s)"), rows)
    lines += [""]
    for result in results:
        if result.changes:
            lines.append(f"The run at {result.point.title} had local changes to {', '.join(result.changes)}.")
    lines += [
        "The DAC array column says whether the runs simulated the array as extracted from its layout or as",
        "its schematic. The other blocks are schematics with estimated wire loads. The CPU time is that of",
        "the whole command (user and system, the sequencer's compile included) over its runs. Each run has",
        "signoff's time-out of the bench's minutes in the configuration, so a run that hangs fails alone",
        "and is listed below.",
        "",
        "Draws",
        "-----",
        "",
    ]
    seeds = sorted({seed for result in results for seed in result.seeds})
    rows = [(seed, *(f"{result.seeds[seed]:+.4f}" if seed in result.seeds else "none" for result in results))
            for seed in seeds]
    if rows:
        lines += table(("Seed", *(f"{result.point.title} (fF)" for result in results)), rows)
    else:
        lines.append("No draw gave a value.")
    lines += ["", "Failures", "--------", ""]
    failures = [(result.point.title, failure) for result in results for failure in result.failures]
    if failures:
        lines += [f"- {title}: {failure}" for title, failure in failures]
    else:
        lines.append("None. Every draw ran, printed its figure and was judged by signoff.")
    return "\n".join(lines) + "\n"


def summary(results, samples):
    points = {}
    for result in results:
        point = result.point
        points[point.name] = {
            "title": point.title,
            "corner": point.corner,
            "conditions": list(point.conditions),
            "command": result.command,
            "commit": result.commit,
            "local_changes": result.changes,
            "array": "extracted" if result.extracted else "schematic",
            "samples": samples,
            "cpu_s_per_draw": result.cpu_s / result.runs if result.cpu_s is not None and result.runs else None,
            **result.stats,
            "values_ff": {str(seed): value for seed, value in result.seeds.items()},
        }
    return {"generator": "capmeter/mismatch.py", "figure": FIGURE, "points": points}


def report(out, samples, page_path):
    out = Path(out)
    limits, ci_limit = targets()
    results = [read_point(out, point, samples) for point in POINTS]
    Path(page_path).write_text(page(results, samples, limits, ci_limit))
    summary_path = out / SUMMARY
    failed = [result for result in results if result.failures or result.stats is None]
    if failed:
        summary_path.unlink(missing_ok=True)
    else:
        summary_path.write_text(json.dumps(summary(results, samples), indent=1) + "\n")
    status = 0
    for result in results:
        stats = result.stats
        if stats:
            print(f"{result.point.name}: {stats['draws']} draws, mean {stats['mean_ff']:+.3f} fF, "
                  f"sigma {stats['sigma_ff']:.3f} fF, worst {stats['worst_ff']:+.3f} fF (seed {stats['worst_seed']})")
        for failure in result.failures:
            print(f"{result.point.name}: {failure}", file=sys.stderr)
            status = 1
        for row in (result.point.row, result.point.row + "_sigma"):
            if not met(result.verdicts.get(row)):
                print(f"{result.point.name}: {row} {verdict_text(result.verdicts.get(row))}", file=sys.stderr)
                status = 1
    print(f"wrote {page_path}" + ("" if failed else f" and {summary_path}"))
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=("commands", "report"))
    parser.add_argument("--samples", type=int, required=True, help="draws at each point")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--out", required=True, help="folder of the runs and their records")
    parser.add_argument("--page", default=str(ROOT / PAGE))
    args = parser.parse_args(argv)
    if args.action == "commands":
        for point in POINTS:
            print(point.name, *arguments(point, args.samples, args.jobs, args.out))
        return 0
    try:
        return report(args.out, args.samples, args.page)
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
