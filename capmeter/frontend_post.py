"""Recovered dC and its error from a front-end run's edges."""

import os
import sys

from capmeter.recover import Edges, RecordError, recover
from capmeter.runlog import report, run_figures

EDGES = [f"{edge}_rise{k}" for k in range(3) for edge in ("start", "stop")]
NEEDED = EDGES + [f"stop_at_start{k}" for k in range(3)] + ["cref_f", "cx_f", "idd_ua"]


def evaluate(figures, vdd):
    high = [k for k in range(3) if figures[f"stop_at_start{k}"] > vdd / 2]
    if high:
        raise RecordError(f"STOP is high at the START of phase {high}")
    edges = [Edges(k, figures[f"start_rise{k}"], figures[f"stop_rise{k}"]) for k in range(3)]
    cref = figures["cref_f"]
    result = recover(edges, cref)
    true_dc = figures["cx_f"] - cref
    return {
        "t0_ns": result.t0 * 1e9,
        "t1_ns": result.t1 * 1e9,
        "t2_ns": result.t2 * 1e9,
        "cref_ff": cref * 1e15,
        "dc_ff": result.dc * 1e15,
        "dc_true_ff": true_dc * 1e15,
        "dc_error_ff": (result.dc - true_dc) * 1e15,
    }


def main():
    return report("frontend", lambda: evaluate(run_figures(NEEDED), float(os.environ["SIGNOFF_VDD"])))


if __name__ == "__main__":
    sys.exit(main())
