from pathlib import Path

import pytest

from capmeter.coupling import CouplingError, farads, main, table

ROOT = Path(__file__).resolve().parents[1]
KNOWN = Path(__file__).parent / "cases" / "coupling" / "known.spice"


def coupling_ff(text):
    return {bit: {bias: tuple(value * 1e15 for value in pair) for bias, pair in values.items()} for bit, values in table(text)}


@pytest.mark.parametrize("text, value", [("1.5e-17", 1.5e-17), ("0.3f", 0.3e-15), ("2fF", 2e-15), ("1p", 1e-12), ("40a", 40e-18)])
def test_values_in_any_form(text, value):
    assert farads(text) == pytest.approx(value)


def test_known_netlist_sums_each_pair():
    found = coupling_ff(KNOWN.read_text())
    assert found[0]["VBP"] == pytest.approx((0.020, 0.020))
    assert found[2]["VBP"] == pytest.approx((0.010, 0.050))
    assert found[3]["VBPC"] == pytest.approx((0.030, 0.030))
    assert found[4]["VBPC"] == pytest.approx((0.200, 0.130))
    assert found[4]["VBP"] == pytest.approx((0.0, 0.0))


def test_figure_is_the_worst_difference(capsys):
    assert main([str(KNOWN)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "bitline_coupling_ff = 0.0700"
    assert sum("=" in line for line in lines) == 1


def test_netlist_from_signoff(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(KNOWN))
    assert main([]) == 0
    assert "bitline_coupling_ff = 0.0700" in capsys.readouterr().out


def test_missing_net_fails(tmp_path, capsys):
    netlist = tmp_path / "cut.spice"
    netlist.write_text(KNOWN.read_text().replace(" DB3", " DB3X"))
    with pytest.raises(CouplingError, match="no net DB3"):
        table(netlist.read_text())
    assert main([str(netlist)]) == 1
    assert "bitline_coupling_ff" not in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "absent.spice" in captured.err


def test_schematic_is_no_extraction(capsys):
    assert main([str(ROOT / "cells" / "dac_array.spice")]) == 1
    assert "no capacitors" in capsys.readouterr().err


@pytest.mark.parametrize("cut, message", [(".ends dac_array", "that ends"), (".subckt dac_array", "no subcircuit")])
def test_broken_subcircuit_fails(cut, message):
    with pytest.raises(CouplingError, match=message):
        table(KNOWN.read_text().replace(cut, "* " + cut))
