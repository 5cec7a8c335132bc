import json

import pytest

from capmeter.seqflow import ROUTE_METRICS, FlowFigureError, collect, read_cells, read_route_violations, read_slacks

SLOW_LOG = """
[INFO ORD-0030] Using 1 thread(s).
Startpoint: stop (input port clocked by clk)
            9.311   slack (MET)
setup_slack_slow_ns = 9.311
hold_slack_slow_ns = -0.042
cells = 219
"""

FAST_LOG = """
setup_slack_fast_ns = 9.714
hold_slack_fast_ns = 0.149
"""


def write_run(folder, slow=SLOW_LOG, fast=FAST_LOG, metrics=None):
    (folder / "sta_slow.log").write_text(slow)
    (folder / "sta_fast.log").write_text(fast)
    path = folder / ROUTE_METRICS
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(metrics if metrics is not None else {"detailedroute__route__drc_errors": 3}))


def test_slacks_keep_their_sign():
    figures = read_slacks(SLOW_LOG, "slow")
    assert figures == {"setup_slack_slow_ns": 9.311, "hold_slack_slow_ns": -0.042}


def test_cells():
    assert read_cells(SLOW_LOG) == 219


def test_whole_run(tmp_path):
    write_run(tmp_path)
    assert collect(tmp_path) == {
        "setup_slack_slow_ns": 9.311,
        "hold_slack_slow_ns": -0.042,
        "setup_slack_fast_ns": 9.714,
        "hold_slack_fast_ns": 0.149,
        "route_violations": 3,
        "cells": 219,
    }


def test_missing_hold_line_fails():
    with pytest.raises(FlowFigureError, match="0 lines of hold_slack_fast_ns"):
        read_slacks("setup_slack_fast_ns = 1.0\n", "fast")


def test_repeated_line_fails():
    with pytest.raises(FlowFigureError, match="2 lines"):
        read_slacks(FAST_LOG + FAST_LOG, "fast")


def test_garbled_slack_fails():
    with pytest.raises(FlowFigureError, match="no number"):
        read_slacks("setup_slack_fast_ns = INF\nhold_slack_fast_ns = 0.1\n", "fast")


@pytest.mark.parametrize("text", ["", "{}", '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": -1}', "not json"])
def test_unreadable_route_count_fails(text):
    with pytest.raises(FlowFigureError):
        read_route_violations(text)


def test_missing_log_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "sta_fast.log").unlink()
    with pytest.raises(FlowFigureError, match="missing"):
        collect(tmp_path)
