"""Figures of the sequencer's stock flow: slacks from one timing session a corner, and the route's violations."""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
ROUTE_METRICS = "logs/ihp-sg13g2/sequencer/base/5_2_route.json"
ROUTE_KEY = "detailedroute__route__drc_errors"


class FlowFigureError(RuntimeError):
    pass


def read_one(text, name, pattern, source):
    """The single value printed as 'name = value'; none, two or a garbled one is an error."""
    values = [line.split("=", 1)[1].strip() for line in text.splitlines() if re.match(rf"^{name}\s*=", line)]
    if len(values) != 1:
        raise FlowFigureError(f"{source} has {len(values)} lines of {name}, expected one")
    if not re.fullmatch(pattern, values[0]):
        raise FlowFigureError(f"{source}: {name} = {values[0]} is no number")
    return values[0]


def read_slacks(text, corner, source="timing log"):
    figures = {}
    for check in ("setup", "hold"):
        name = f"{check}_slack_{corner}_ns"
        figures[name] = float(read_one(text, name, r"-?\d+(\.\d+)?", source))
    return figures


def read_cells(text, source="timing log"):
    return int(read_one(text, "cells", r"\d+", source))


def read_route_violations(text, source="route metrics"):
    try:
        metrics = json.loads(text)
        count = metrics[ROUTE_KEY]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowFigureError(f"{source} has no readable {ROUTE_KEY}") from error
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowFigureError(f"{source}: {ROUTE_KEY} = {count!r} is no count")
    return count


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowFigureError(f"{path} is missing") from error


def collect(work):
    """Every figure of the run in folder work, in print order."""
    work = Path(work)
    logs = {corner: read_text(work / f"sta_{corner}.log") for corner in CORNERS}
    figures = {}
    for corner in CORNERS:
        figures.update(read_slacks(logs[corner], corner, f"sta_{corner}.log"))
    metrics = work / ROUTE_METRICS
    figures["route_violations"] = read_route_violations(read_text(metrics), str(metrics))
    figures["cells"] = read_cells(logs["slow"], "sta_slow.log")
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m capmeter.seqflow WORK", file=sys.stderr)
        return 2
    try:
        figures = collect(argv[1])
    except FlowFigureError as error:
        print(f"seqflow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
