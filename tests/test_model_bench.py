from dataclasses import replace
from pathlib import Path

import pytest

from capmeter.model import Parameters
from capmeter.model_bench import ROOT, SimulationError, _code_fit, assemble
from capmeter.model_sweep import bench_cx, summary, sweep

CASES = Path(__file__).parent / "cases" / "model"


@pytest.fixture
def signoff_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models.lib mos_tt\n.option seed=1 reltol=1e-4\n.param vdd=1.2\n.param cx_step=50f\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n"
                               for cell in ("bias", "dac_array", "dac_drive", "switches", "comparator")))
    return header, netlist


# DECK ASSEMBLY

def test_assembly_inlines_the_top_cell_and_drops_the_leaf_cells(signoff_files):
    header, netlist = signoff_files
    text = assemble(ROOT / "benches" / "model" / "phases.sp", *map(str, (header, netlist)))
    lines = text.splitlines()
    assert lines[0].startswith("Capacitance at RAMP")
    assert ".subckt capmeter" in text
    assert "bias.spice" not in text and "switches.spice" not in text
    assert lines[-1] == ".end"
    assert lines[-3:-1] == [".param vdd=1.2", ".param cx_step=50f"]
    assert text.index(".param cx_step=0") < text.rindex(".param cx_step=50f")


def test_assembly_adds_parameters_and_moves_the_seed(signoff_files):
    header, netlist = signoff_files
    text = assemble(ROOT / "benches" / "model" / "comparator_noise.sp", header, netlist,
                    {"slope": "5e5"}, [".option seed=7"])
    assert ".param slope=5e5\n.option seed=7\n.end" in text
    assert "seed=1" not in text


def test_deck_without_end_fails(signoff_files, tmp_path):
    deck = tmp_path / "open.sp"
    deck.write_text("title\nr1 a 0 1k\n")
    with pytest.raises(SimulationError, match="does not end with .end"):
        assemble(deck, *signoff_files)


def test_code_fit_reads_current_and_conductance():
    assert _code_fit({"dac_code20_na": 1001.03, "dac_code20_ns": -0.02}, 20) == pytest.approx((1.00103e-6, -2e-11))
    with pytest.raises(KeyError):
        _code_fit({"dac_code20_na": 1001.03}, 20)


# SWEEP

def test_ideal_sweep_has_no_error():
    rows = sweep(Parameters.load(CASES / "ideal.json"), bench_cx())
    assert len(rows) == 28 * 9
    assert max(abs(row["dc_error_ff"]) for row in rows) < 1e-9
    assert "tt" in summary(rows)


def test_sweep_shows_the_leakage_growing_at_low_codes():
    # 1 nA into RAMP in the Cref phase alone, at the step where Cx equals Cref:
    # t1 comes 0.45 ns early at code 20, so dC reads 500 fF x 0.45 / 149.55 = 1.5045 fF,
    # and 11.25 ns early at code 4, so 500 fF x 11.25 / 738.75 = 7.614 fF
    params = replace(Parameters.load(CASES / "ideal.json"), leak=(0.0, 1e-9, 0.0))
    rows = {(row["code"], row["step_ff"]): row for row in sweep(params, bench_cx())}
    assert rows[20, 0.0]["leak_dc_ff"] == pytest.approx(1.5045, abs=1e-3)
    assert rows[4, 0.0]["leak_dc_ff"] == pytest.approx(7.614, abs=1e-3)
    assert rows[4, 0.0]["leak_t1_ns"] == pytest.approx(-11.25, abs=1e-6)
