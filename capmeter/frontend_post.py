"""Recovered dC and its error from a front-end run's edges."""

import os
import sys

from capmeter.recover import Edges, RecordError, recover
from capmeter.runlog import report, run_figures

EDGES = [f"{name}{k}" for k in range(3) for name in ("start_rise", "stop_rise", "crossing")]
NEEDED = EDGES + [f"stop_at_start{k}" for k in range(3)] + ["cref_f", "cx_f", "idd_ua", "done_end", "err_end"]


# meas prints edges to seven digits, 0.1 ns at 100 us
EDGE_TOLERANCE = 1e-9


class SequenceError(ValueError):
    pass


def evaluate(figures, vdd):
    if figures["err_end"] > vdd / 2:
        raise SequenceError("the sequencer ended with ERR high")
    if figures["done_end"] < vdd / 2:
        raise SequenceError("the sequencer did not finish: DONE is low at the end of the run")
    high = [k for k in range(3) if figures[f"stop_at_start{k}"] > vdd / 2]
    if high:
        raise RecordError(f"STOP is high at the START of phase {high}")
    # The tester's interval of each phase, with the edge's own time kept for the record's order
    edges = [Edges(k, figures[f"start_rise{k}"], figures[f"start_rise{k}"] + figures[f"crossing{k}"]) for k in range(3)]
    for edge in edges:
        if abs(edge.stop - figures[f"stop_rise{edge.phase}"]) > EDGE_TOLERANCE:
            raise RecordError(f"phase {edge.phase}: the measured interval does not end at its STOP edge")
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
