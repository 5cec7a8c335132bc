from pathlib import Path

import pytest

from capmeter.recover import Edges, RecordError, main, parse_record, recover

CASES = Path(__file__).parent / "cases" / "records"
CREF = 500e-15


def edges_from_times(times, gap=2e-6, offset=1e-6):
    return [Edges(k, offset + k * gap, offset + k * gap + t) for k, t in enumerate(times)]


def load(name):
    return parse_record((CASES / name).read_text())


# KNOWN ANSWERS

def test_plus_50f_known_answer():
    result = recover(load("step_plus50.txt"), CREF)
    assert result.t0 == pytest.approx(300e-9)
    assert result.t1 == pytest.approx(450e-9)
    assert result.t2 == pytest.approx(465e-9)
    assert result.dc == pytest.approx(50e-15, rel=1e-9)


def test_minus_50f_known_answer():
    assert recover(load("step_minus50.txt"), CREF).dc == pytest.approx(-50e-15, rel=1e-9)


def test_zero_step():
    assert recover(edges_from_times([300e-9, 450e-9, 450e-9]), CREF).dc == pytest.approx(0, abs=1e-21)


# INVARIANCE

def test_constant_delay_cancels():
    base = recover(edges_from_times([300e-9, 450e-9, 465e-9]), CREF).dc
    delayed = recover(edges_from_times([t + 37e-9 for t in (300e-9, 450e-9, 465e-9)]), CREF).dc
    assert delayed == pytest.approx(base, rel=1e-9)


def test_doubled_current_cancels():
    base = recover(edges_from_times([300e-9, 450e-9, 465e-9]), CREF).dc
    doubled = recover(edges_from_times([t / 2 for t in (300e-9, 450e-9, 465e-9)]), CREF).dc
    assert doubled == pytest.approx(base, rel=1e-9)


# ERRORS THAT MUST SHOW

def test_cref_off_by_two_misses_known_answer():
    wrong = recover(load("step_plus50.txt"), 2 * CREF).dc
    assert abs(wrong - 50e-15) > 4e-15


def test_swapped_phases_rejected():
    with pytest.raises(RecordError, match="out of order"):
        recover(load("swapped_phases.txt"), CREF)


def test_swapped_crossing_times_miss_known_answer():
    swapped = recover(edges_from_times([300e-9, 465e-9, 450e-9]), CREF).dc
    assert abs(swapped - 50e-15) > 4e-15


def test_garbled_record_rejected():
    with pytest.raises(RecordError, match="not a number"):
        load("garbled.txt")


@pytest.mark.parametrize(
    "text, message",
    [
        ("0 1e-6 1.3e-6\n1 3e-6 3.45e-6\n", "phase 2 is missing"),
        ("0 1e-6 1.3e-6\n1 3e-6 3.45e-6\n1 5e-6 5.45e-6\n", "phase 1 is repeated"),
        ("0 1e-6 1.3e-6\n1 3e-6 3.45e-6\n2 5e-6 -5.4e-6\n", "positive time"),
        ("0 0 1.3e-6\n1 3e-6 3.45e-6\n2 5e-6 5.46e-6\n", "positive time"),
        ("0 1e-6 1.3e-6\n1 3e-6 3.45e-6\n2 5e-6 nan\n", "positive time"),
        ("0 1e-6 1.3e-6 9\n1 3e-6 3.45e-6\n2 5e-6 5.46e-6\n", "expected"),
        ("0 1e-6 1.3e-6\n1 3e-6 3.45e-6\n3 5e-6 5.46e-6\n", "unknown phase"),
        ("0 1e-6 1.3e-6\n1 3e-6 2.9e-6\n2 5e-6 5.46e-6\n", "STOP does not follow START"),
        ("", "phase 0 is missing"),
    ],
)
def test_bad_records_rejected(text, message):
    with pytest.raises(RecordError, match=message):
        recover(parse_record(text), CREF)


def test_t1_not_longer_than_t0_rejected():
    with pytest.raises(RecordError, match="not longer"):
        recover(edges_from_times([450e-9, 450e-9, 465e-9]), CREF)
    with pytest.raises(RecordError, match="not longer"):
        recover(edges_from_times([460e-9, 450e-9, 465e-9]), CREF)


def test_bad_cref_rejected():
    with pytest.raises(RecordError, match="Cref"):
        recover(edges_from_times([300e-9, 450e-9, 465e-9]), 0.0)


def test_command_line(capsys):
    assert main([str(CASES / "step_plus50.txt"), "--cref", "500e-15"]) == 0
    assert "dc_ff = 50.0000" in capsys.readouterr().out
    assert main([str(CASES / "garbled.txt"), "--cref", "500e-15"]) == 1
