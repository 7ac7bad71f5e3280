"""Bench loop's logic in the settling run: its lock flag and state trace measured on signals with
known answers, missing and garbled inputs failing; the Icarus compile of rtl/ with the bench
wrapper, failing without iverilog or on a broken source; and the wrapper on ideal clocks, where
the lock check passes at the right count and fails at twice it."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import loop  # noqa: E402
from haglo import measure, ngspice  # noqa: E402

VDD = 1.2


def flag(t, rise, fall=None, ramp=50e-12):
    """A flag of linear 50 ps edges: low, rising at rise, falling at fall (if given)."""
    v = VDD * np.clip((t - rise) / ramp, 0, 1)
    if fall is not None:
        v = v * (1 - np.clip((t - fall) / ramp, 0, 1))
    return v


def test_flag_held_gives_the_rise_of_a_flag_high_at_the_end():
    t = np.linspace(0, 600e-9, 60001)
    assert measure.flag_held(t, flag(t, 551e-9), VDD / 2) == pytest.approx(551.025e-9, abs=2e-12)
    # a flag that rose twice: the last rise
    v = np.maximum(flag(t, 100e-9, 200e-9), flag(t, 400e-9))
    assert measure.flag_held(t, v, VDD / 2) == pytest.approx(400.025e-9, abs=2e-12)


def test_flag_held_is_none_for_a_flag_that_fell_or_never_rose():
    t = np.linspace(0, 600e-9, 60001)
    assert measure.flag_held(t, flag(t, 300e-9, 500e-9), VDD / 2) is None
    assert measure.flag_held(t, np.zeros_like(t), VDD / 2) is None
    assert measure.flag_held(t, np.full_like(t, VDD), VDD / 2) is None


def test_flag_held_fails_on_garbled_input():
    t = np.linspace(0, 600e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.flag_held(t, flag(t, 300e-9)[:-1], VDD / 2)
    v = flag(t, 300e-9)
    v[50] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.flag_held(t, v, VDD / 2)
    with pytest.raises(measure.MeasureError):
        measure.flag_held([], [], VDD / 2)


LOG = """Circuit: HAGLO closed loop bench
lockrun: 7.026 ns STATE 0
lockrun: 55.036 ns STATE 1
 Reference value :  1.01585e-07lockrun: 103.036 ns STATE 4
lockrun: 119.026 ns STATE 5
lockrun: 247.025 ns STATE 6
lockrun: 551.035 ns STATE 7
No. of Data Rows : 71136
"""


def test_logic_trace_reads_each_state_line():
    trace = measure.logic_trace(LOG)
    assert [s for _, s in trace] == [0, 1, 5, 6, 7]   # a line glued to ngspice's output is not a state line
    assert measure.state_entry(trace, 6) == pytest.approx(247.025e-9)
    assert measure.state_entry(trace, 7) == pytest.approx(551.035e-9)
    assert measure.state_entry(trace, 11) is None


def test_logic_trace_fails_without_states_or_out_of_order():
    with pytest.raises(measure.MeasureError):
        measure.logic_trace("Circuit: HAGLO closed loop bench\nNo. of Data Rows : 10\n")
    with pytest.raises(measure.MeasureError):
        measure.logic_trace("lockrun: 55.0 ns STATE 1\nlockrun: 7.0 ns STATE 0\n")


def test_logic_figures_known_answer_and_no_lock():
    t = np.linspace(0, 600e-9, 60001)
    out = loop.logic_figures(t, {"v(locked)": flag(t, 551e-9)}, LOG, VDD)
    assert out["logic_locked"] == 1
    assert out["logic_locked_ns"] == pytest.approx(551.025, abs=0.002)
    assert out["logic_lock_check_ns"] == pytest.approx(247.025)
    assert out["logic_state_end"] == 7
    # the flag low at the end: not locked, and no time given
    out = loop.logic_figures(t, {"v(locked)": flag(t, 551e-9, 590e-9)}, LOG, VDD)
    assert out["logic_locked"] == 0 and "logic_locked_ns" not in out
    with pytest.raises(measure.MeasureError):
        loop.logic_figures(t, {"v(locked)": flag(t, 551e-9)}, "no logic here\n", VDD)


def test_compile_logic_builds_the_rtl_and_fails_without_iverilog_or_on_a_broken_source(tmp_path, monkeypatch):
    out = loop.compile_logic(tmp_path, 14)
    assert out.is_file() and out.name == "lockrun.vvp"
    monkeypatch.setattr(loop.shutil, "which", lambda name: None)
    with pytest.raises(ngspice.SimulationError, match="iverilog"):
        loop.compile_logic(tmp_path / "none", 14)
    monkeypatch.undo()
    broken = tmp_path / "broken.sv"
    broken.write_text("module lockrun (input logic [5:0] din, output logic [3:0] dout);\n  assign dout = ;\nendmodule\n")
    monkeypatch.setattr(loop, "LOGIC_WRAPPER", broken)
    (tmp_path / "b").mkdir()
    with pytest.raises(ngspice.SimulationError, match="iverilog failed"):
        loop.compile_logic(tmp_path / "b", 14)
    assert not (tmp_path / "b" / "lockrun.vvp").exists()


TB = """`timescale 1ns / 1ps
module tb;
  logic rst_n = 1, clk_log = 0, clk_cnt = 0;
  wire [3:0] dout;
  lockrun #(.BAND(5'd14), .WINDOW(2)) dut (.din({rst_n, clk_log, clk_cnt, 3'b000}), .dout(dout));
  initial begin #7 forever begin clk_log = 1; #8 clk_log = 0; #8; end end
  initial begin #9.3 forever begin clk_cnt = 1; #(HALF) clk_cnt = 0; #(HALF); end end
  initial begin #0.3 rst_n = 0; #0.7 rst_n = 1; end
  always @(posedge dout[0]) $display("locked %0.3f", $realtime);
  initial begin #1500; $display("end cb %0d fine %0d state %0d", dut.u_ctrl.cb, dut.u_ctrl.fine, dut.u_ctrl.state); $finish; end
endmodule
"""


def run_wrapper(tmp_path, half_ns):
    """The wrapper on ideal clocks: clk_log 62.5 MHz, clk_cnt of half period half_ns; its output."""
    tb = tmp_path / "tb.sv"
    tb.write_text(TB.replace("HALF", str(half_ns)))
    vvp = tmp_path / "tb.vvp"
    sources = [str(tb), str(loop.LOGIC_WRAPPER), *map(str, sorted((ROOT / "rtl").glob("*.sv")))]
    subprocess.run(["iverilog", "-g2012", "-s", "tb", "-o", str(vvp), *sources], check=True, capture_output=True)
    return subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout


def test_wrapper_locks_at_the_right_count_on_the_band_written(tmp_path):
    out = run_wrapper(tmp_path, 8)
    # reset over at 1 ns, clk_log from 7 ns: ACQUIRE at the sixth edge, REPHASE 9 edges, then
    # two windows of 2 with their drain; LOCKED 34 edges after the first
    assert "locked 551.000" in out
    assert "end cb 14 fine 7 state 7" in out
    assert [line for line in out.splitlines() if line.startswith("lockrun:")][-1].startswith("lockrun: 551.000 ns STATE 7")


def test_wrapper_does_not_lock_at_twice_the_count(tmp_path):
    out = run_wrapper(tmp_path, 4)
    # each check counts 4 or 5 against 2: back to ACQUIRE, LOST after the fourth failure
    assert "locked " not in out
    assert "end cb 14 fine 7 state 11" in out


def test_deck_holds_the_controls_or_takes_them_from_the_logic(tmp_path):
    bench = loop.Bench(None, tmp_path, "header.spice", ["cells.sp"], VDD, saves=["v(x)"])
    held = bench.deck({"tstop": "1n"})
    assert "bench/loop_held.sp" in held and "loop_logic.sp" not in held and "d_cosim" not in held
    logic = bench.deck({"tstop": "1n"}, tmp_path / "lockrun.vvp")
    assert "bench/loop_logic.sp" in logic and "loop_held.sp" not in logic
    assert f'sim_args=["{tmp_path / "lockrun.vvp"}"]' in logic and "delay=1p" in logic
    assert ".save v(x) v(locked)" in logic
    # both include the stimulus first, and the controls after it
    assert logic.index("loop_stimulus.sp") < logic.index("loop_logic.sp")
    assert held.index("loop_stimulus.sp") < held.index("loop_held.sp")
