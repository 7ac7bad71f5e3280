"""Bench blocks' deck runner: the corner header at the asked temperature, the cell netlists in
place of the deck's own includes, and inputs that must fail."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import parts  # noqa: E402
from haglo import corners, ngspice  # noqa: E402

HEADER = ".lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n"


def deck_lines(tmp_path, cells):
    ctx = parts.Context("tt", "tt", "typ", 1.2, HEADER, cells, tmp_path)
    return ctx.deck("bench/cold_start.sp", 125.0, {"tstop": "1n"}).split("\n")


def test_signoff_cell_file_replaces_every_cell_include_once(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    lines = deck_lines(tmp_path, cells)
    includes = [line for line in lines if line.startswith(".include")]
    assert includes.count(f'.include "{cells.resolve()}"') == 1
    assert any(line.endswith('netlist/haglo.sp"') for line in includes)  # the top level stays
    assert not any("netlist/vco.sp" in line for line in includes)
    assert ".temp 125" in lines and ".temp 27" not in lines
    assert ".param tstop=1n" in lines
    assert lines[-1].strip() == "" or lines[-2].strip().lower() == ".end"


def test_hand_run_takes_the_project_netlists(tmp_path):
    names = ["bias", "coil", "vco", "vco_buf", "ref_buf", "sspd", "loop_filter", "cml_div2", "cml2cmos",
             "tspc_div8", "pfd", "fll_pump", "tspc_div4", "win_comp", "lane_driver"]
    lines = deck_lines(tmp_path, [ROOT / "netlist" / f"{name}.sp" for name in names])
    assert f'.include "{ROOT / "netlist" / "vco.sp"}"' in lines


def test_a_cell_missing_from_the_run_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        deck_lines(tmp_path, [ROOT / "netlist" / "bias.sp"])


def test_a_header_without_one_temperature_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        parts.Context("tt", "tt", "typ", 1.2, ".param vdd=1.2\n", [], tmp_path)


def test_run_at_a_temperature(tmp_path):
    deck = tmp_path / "rc.sp"
    # a resistor with a first-order coefficient: 1 kohm at 27 C, 1.098 kohm at 125 C
    deck.write_text("RC at a temperature\nV1 a 0 1\nR1 a 0 1k tc1=1e-3\n.op\n"
                    ".control\nrun\nlet i_ma = -i(v1)*1e3\necho i_ma = $&i_ma\n.endc\n.end\n")
    ctx = parts.Context("tt", "tt", "typ", 1.2, corners.corner_header("tt"), [], tmp_path)
    run = ctx.run(deck, "rc", 125.0)
    assert run.values["i_ma"] == pytest.approx(1 / 1.098, rel=1e-3)
    assert ctx.runs == 1
