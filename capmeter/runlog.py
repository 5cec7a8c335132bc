"""Figures that an ngspice run printed as 'name = number'."""

import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


class RunLogError(RuntimeError):
    pass


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return figures


def run_figures(names, folder=None):
    """The named figures of run.log in SIGNOFF_DIR (or folder); a missing one is an error."""
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.exists():
        raise RunLogError(f"{log} is missing")
    figures = read_figures(log.read_text(errors="replace"))
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunLogError(f"{log} lacks {', '.join(missing)}")
    return figures


def report(bench, compute, spec=".4f"):
    """Print compute()'s figures as 'name = number'; a missing or bad input exits 1."""
    try:
        figures = compute()
    except (KeyError, ValueError, RuntimeError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:{spec}}")
    return 0
