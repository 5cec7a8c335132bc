"""Recover dC from the three ramps' START and STOP edges."""

import argparse
import math
import sys
from dataclasses import dataclass

PHASES = (0, 1, 2)


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Edges:
    phase: int
    start: float
    stop: float

    @property
    def crossing(self):
        return self.stop - self.start


@dataclass(frozen=True)
class Result:
    t0: float
    t1: float
    t2: float
    dc: float


def _time(text, what, number):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"line {number}: {what} {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise RecordError(f"line {number}: {what} {text!r} must be a positive time")
    return value


def parse_record(text):
    """Read 'PHASE START STOP' lines (seconds); blank lines and '#' comments are skipped."""
    edges = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 3:
            raise RecordError(f"line {number}: expected 'PHASE START STOP', got {line!r}")
        try:
            phase = int(fields[0])
        except ValueError:
            raise RecordError(f"line {number}: phase {fields[0]!r} is not an integer") from None
        start = _time(fields[1], "START edge", number)
        stop = _time(fields[2], "STOP edge", number)
        edges.append(Edges(phase, start, stop))
    return edges


def check_record(edges):
    phases = [edge.phase for edge in edges]
    for phase in phases:
        if phase not in PHASES:
            raise RecordError(f"unknown phase {phase}")
    for phase in PHASES:
        if phases.count(phase) > 1:
            raise RecordError(f"phase {phase} is repeated")
        if phase not in phases:
            raise RecordError(f"phase {phase} is missing")
    if phases != list(PHASES):
        raise RecordError(f"phases are out of order: {phases}")
    for earlier, later in zip(edges, edges[1:]):
        if later.start <= earlier.stop:
            raise RecordError(f"phase {later.phase} starts before phase {earlier.phase} stops")
    for edge in edges:
        if edge.crossing <= 0:
            raise RecordError(f"phase {edge.phase}: STOP does not follow START")


def recover(edges, cref):
    """dC = (t2 - t1)/(t1 - t0) * Cref, from edges in phase order."""
    if not (math.isfinite(cref) and cref > 0):
        raise RecordError(f"Cref {cref!r} must be a positive capacitance")
    check_record(edges)
    t0, t1, t2 = (edge.crossing for edge in edges)
    if t1 <= t0:
        raise RecordError(f"t1 = {t1:.6g} s is not longer than t0 = {t0:.6g} s")
    return Result(t0, t1, t2, (t2 - t1) / (t1 - t0) * cref)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="file of 'PHASE START STOP' lines, or - for standard input")
    parser.add_argument("--cref", type=float, required=True, help="Cref in farads")
    args = parser.parse_args(argv)
    text = sys.stdin.read() if args.record == "-" else open(args.record).read()
    try:
        result = recover(parse_record(text), args.cref)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"t0 = {result.t0:.6e}")
    print(f"t1 = {result.t1:.6e}")
    print(f"t2 = {result.t2:.6e}")
    print(f"dc_ff = {result.dc * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
