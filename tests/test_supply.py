import os
from pathlib import Path

import pytest

from capmeter.supply import SupplyError, check_fresh, figures, read_activity, read_annotation, read_power

CASES = Path(__file__).parent / "cases" / "supply"


def case(name):
    return (CASES / name).read_text()


# POWER REPORT

@pytest.mark.parametrize("name", ["power_watts.txt", "power_mw.txt", "power_nw.txt"])
def test_power_in_any_unit(name):
    power = read_power(case(name))
    assert power["total"] == pytest.approx(12.0e-6)
    assert power["clock"] == pytest.approx(3.6e-6)
    assert power["sequential"] == pytest.approx(6.0e-6)
    assert power["combinational"] == pytest.approx(2.4e-6)


def test_known_report_gives_known_current():
    result = figures(30.0, read_power(case("power_watts.txt")), vdd=1.2)
    assert result["logic_ua"] == pytest.approx(10.0)
    assert result["logic_clock_ua"] == pytest.approx(3.0)
    assert result["logic_sequential_ua"] == pytest.approx(5.0)
    assert result["logic_combinational_ua"] == pytest.approx(2.0)


def test_sum_is_the_sum():
    power = {"total": 6e-6, "clock": 1e-6, "sequential": 4e-6, "combinational": 1e-6}
    assert figures(22.5, power, vdd=1.2)["idd_ua"] == pytest.approx(27.5)
    assert figures(41.3, power, vdd=1.2)["idd_ua"] == pytest.approx(46.3)


@pytest.mark.parametrize("name, message", [
    ("power_truncated.txt", "no row for"),
    ("power_garbled.txt", "does not add up"),
])
def test_broken_report_fails(name, message):
    with pytest.raises(SupplyError, match=message):
        read_power(case(name))


@pytest.mark.parametrize("text", ["", "Error: report_power: no design\n"])
def test_report_without_table_fails(text):
    with pytest.raises(SupplyError, match="unit line"):
        read_power(text)


def test_unknown_unit_fails():
    with pytest.raises(SupplyError, match="unknown power unit"):
        read_power(case("power_watts.txt").replace("(Watts)", "(kcal)"))


def test_annotation():
    assert read_annotation(case("power_watts.txt")) == 691
    with pytest.raises(SupplyError, match="12 pins"):
        read_annotation(case("power_unannotated.txt"))
    with pytest.raises(SupplyError, match="no activity annotation"):
        read_annotation(case("power_nw.txt"))


# ACTIVITY FILE

def test_activity_window_and_changes():
    start, end, changes = read_activity(case("activity.vcd.txt"))
    assert start == pytest.approx(1.0e-6)
    assert end == pytest.approx(1.2e-6)
    assert changes == 7


@pytest.mark.parametrize("name, message", [
    ("activity_quiet.vcd.txt", "no activity"),
    ("activity_garbled.vcd.txt", "garbled time"),
    ("activity_truncated.vcd.txt", "enddefinitions"),
    ("activity_other_scope.vcd.txt", "scope activity_tb/dut"),
])
def test_broken_activity_fails(name, message):
    with pytest.raises(SupplyError, match=message):
        read_activity(case(name))


def test_missing_activity_fails():
    with pytest.raises(SupplyError):
        read_activity("")


# ROUTED NETLIST

def test_fresh_netlist(tmp_path):
    rtl, netlist, parasitics = (tmp_path / name for name in ("sequencer.sv", "6_final.v", "6_final.spef"))
    for path in (rtl, netlist, parasitics):
        path.write_text("x\n")
    os.utime(rtl, (1000, 1000))
    check_fresh((netlist, parasitics), (rtl,))
    os.utime(netlist, (500, 500))
    with pytest.raises(SupplyError, match="older than sequencer.sv"):
        check_fresh((netlist, parasitics), (rtl,))


def test_missing_netlist(tmp_path):
    rtl = tmp_path / "sequencer.sv"
    rtl.write_text("x\n")
    with pytest.raises(SupplyError, match="missing"):
        check_fresh((tmp_path / "6_final.v",), (rtl,))
    (tmp_path / "6_final.spef").write_text("")
    with pytest.raises(SupplyError, match="empty"):
        check_fresh((tmp_path / "6_final.spef",), (rtl,))
