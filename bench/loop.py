#!/usr/bin/env python3
"""Bench `loop`: the settling run of the closed loop at one corner, and the model from the same start.

Run by signoff as a command bench (it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR), or by hand:

    python3 bench/loop.py --corner tt --out build/runs/loop_tt [--run-ns 600] [--gear-ns 300] [--tmax-ps 10] [--jobs 3] [--behavioural]

A lock run with every block as transistors takes over 30 minutes of one core a corner, so two
runs serve in its place: this bench's settling run, and beside it the two check runs on
transistors alone (bench/check.py, from this bench's band and lock voltage). The settling
run is the whole PLL (netlist/haglo.sp) around bench/loop_stimulus.sp with the VCO, coil, VCO
buffer, /2, CML-to-CMOS, /8 and lane driver as the stand-ins of bench/fitted (the oscillator is
veriloga/vco_phase.va, compiled with openvaf into the run folder), fitted at this corner to the
transistor runs below; bias, ref_buf, sspd, loop_filter, pfd, fll_pump, the /4s and win_comp stay
transistors.

Steps, with the pump side isolated (iso = 1) until the settling run; runs that need nothing of
each other run side by side, at most JOBS ngspice processes at once:
 1. the band: free runs on transistors at codes 8 and 24 (side by side) with vtune at the mid tap
    (0.6 V) and the fine code at 7; 1/f^2 is linear in the code of a binary cmim bank, so the
    code whose mid-tap frequency is nearest 16 x f_ref follows, and one run in that band checks it;
 2. the lock voltage of that band: secant steps on vtune until the free-running VCO is within
    0.2 MHz of 16 x f_ref;
 3. an alignment run on transistors at that voltage: the tank, clk2g, fdiv, refd and vtune, from
    which the stand-ins are fitted: f(vtune) a line through the band's free runs, the tank's
    amplitude and common mode, the tank-to-clk2g and clk2g-to-fdiv delays and the edges of
    clk2g and fdiv, and vtune's dip as the tank starts; its supply current over the whole
    reference cycles after the /16's first edge gives power_mw: the whole deck on transistors
    running at 16 x f_ref, every divider and the lane driver switching, the pump side isolated
    (its pump pulses go to the keeper, not the filter) and the PFD's pairs unaligned;
    beside it, the check runs' own alignment run on transistors (bench/check.py, step 3: the
    reference slid through the tank's period, vtune starting the last secant run's dip above
    the lock voltage), which gives the lock phase;
 4. the same alignment run with the stand-ins, which places the settling run's first reference
    edge START_OFFSET off the lock point and the /8's release on refd (the FLL starts silent);
 5. the settling run: pump side connected, gear high for the first GEAR_NS, for RUN_NS, with a
    largest time step of SETTLE_TMAX_PS (the stand-ins' alignment run too); the transistor runs
    keep TMAX_PS; the logic itself (below) drives fll_en and act_clr and raises its lock flag;
    beside it, the two check runs on transistors (bench/check.py, step 4: ten reference cycles
    from CHECK_OFFSET after and before the lock phase);
 6. the model: every part of bench blocks but the VCO's measured at the corner's temperature
    (beside steps 4 and 5, from step 3's band, line and amplitude), the band in use the fitted
    line of step 3, and the edge-by-edge model run from the settling run's codes, vtune and start
    error, the gear falling after the sampling edge that precedes the settling run's gear fall.

The logic in the settling run: haglo_ctrl (rtl/, as it stands) runs in Icarus inside ngspice
through the d_cosim code model (bench/loop_logic.sp), compiled at run time into the run folder
with the bench wrapper bench/cosim/lockrun.sv (compile_logic; a missing iverilog or a failed
compile fails the bench). Its inputs are the transistor circuit's: clk_log (refd / 4), clk_cnt
(the /16's output / 4), act from the helper's latch, lo and hi from the window comparators, and
a reset pulse in the first nanosecond; its outputs fll_en and act_clr drive the circuit through
1 kohm, and its lock flag is the node locked. The run is short against the product's timers (a
lock check of 1024 clk_log cycles, 16 us, with counts of 256), so the wrapper, bench code, starts
the logic where the run starts and scales what a 600 ns run can't hold:
  - the bus, after reset: CTRL with ovr (the product's way to skip the band search) and CB_OVR
    with the band this bench found; FINE_OVR keeps its reset 7, the run's fine code;
  - BIAS_CYC, CLASS_CYC and PRESET_CYC 1 (the run starts biased and preset, the window
    comparators on vtune give the mid class), ACQ_MIN_CYC and ACQ_MAX_CYC 1 (it starts at the
    band's lock voltage, so acquisition's pull is done): ACQUIRE on the sixth clk_log edge;
  - the lock check's count window and target LOGIC_WINDOW (2) clk_log cycles in place of 256
    (haglo_ctrl's TARGET_SHORT, which also sets haglo_count's window), its watch WATCH_CYC four
    windows as the product's: the check still needs two counts within one of the target, after
    the re-phase of 9 edges (its RTL constant), and no act over the whole check.
Every other parameter is the RTL's default, and the product's parameters stay the RTL's. The
logic's other outputs stay the stimulus's levels, which equal its own from ACQUIRE on (the band
written, fine code 7, iso, preset and tsel low, the mid class's psel, en high, pd low, the /4s
running); before ACQUIRE, in its first 90 ns, the logic would have held the pump side isolated
and the filter preset. The gear stays the stimulus's timed source: haglo_ctrl raises it only in WAKE, which follows a standby
from LOCKED, and a run without it needs about 1 us to settle (the model at tt: settled p-p 0.74
ps at 600 ns from 73 ps, by hand on model/params_tt.json). The /8's release stays the bench's
too (step 4 places it so that the helper starts silent, about 5 ns into the run); the release
that the logic's REPHASE asks for (about 170 ns into the run) does not reach the circuit. Raising
fll_en in LOCKED moves the phase by about 0.18 ps (the FLL pump's enable, at tt), inside the
last 16 cycles that settled_pp_ps reads.

Prints, each figure of the run named:
  settling run  start_error_ps, settled_pp_ps, ratio (VCO cycles per reference cycle over the
                last 16 cycles), fll_pulses (pump pulses in the last 16 cycles), fll_pulses_run,
                vtune_end_v, lock_point_ps (refin's edge to the VCO's rising crossing, the mean
                over the last 16 cycles), settle_cpu_s, settle_points, settle_ms_per_point
  the logic     logic_locked (1 when its lock flag rose and held to the run's end),
                logic_locked_ns (when, from the run's start), logic_lock_check_ns (its entry into
                LOCK_CHECK), logic_state_end, logic_states (state changes), logic_window_cycles
  alignment     power_mw, power_window_ns (transistors, step 3)
  check runs    check_count_misses, correction_sign_ok, check_ratio, check_power_mw and the rest
                of bench/check.py's figures, each named check_* (transistors alone, steps 3 to 5)
  model         model_error_pct (measure.trajectory_error_pct of the settling run's trajectory
                and the model's), model_cpu_s
  fits          fit_* (the stand-ins' figures), clk2g_delay_ps, fdiv_delay_ps and amplitude_v on
                transistors and *_fitted on the stand-ins' alignment run
  the bench     band, vtune_lock_v, f_free_mhz, kvco_mhz_per_v, run_ns, gear_ns, settle_tmax_ps, free_cpu_s
                (the free and alignment runs on transistors, the check runs' own apart),
                fitted_align_cpu_s, cpu_s (the user CPU of every child
                process: the ngspice runs, the parts and their worker processes), wall_s
and writes phase_error.csv (t_s, phase_error_s, vtune_v, model_phase_error_s: the settling run's
trajectory and the model's). Exits non-zero when a simulation or a measurement fails.
"""

import argparse
import json
import multiprocessing
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from haglo import corners, measure, ngspice  # noqa: E402
from model.dividers import refd_offset_s  # noqa: E402
from model.loop import Controls, Loop  # noqa: E402
from model.params import Params, ParamsError  # noqa: E402
import blocks  # noqa: E402
import parts  # noqa: E402
from parts import vco as part_vco  # noqa: E402

F_REF = 250e6
N = 16
RUN_NS = 600.0          # settling plus 100 ns: the model on each corner's measured figures puts the
                        # last 16 cycles within 0.37 ps (slow), 0.06 (tt), 0.20 (fast) by 600 ns, from
                        # starts of up to 90 ps, with the gear for the first 300 ns
SETTLE_CYCLES = 16      # rows lock*: the last 16 reference cycles
START_OFFSET = 35e-12   # settling run: the first sampling edge this far from the VCO's rising zero crossing
TMAX_PS = 5.0           # the transistor runs' largest time step: 50 steps a VCO cycle
SETTLE_TMAX_PS = 10.0   # the settling run's: its oscillator's phase is integrated, not stepped, so 25
                        # steps a VCO cycle serve the sampler; at tt against 5 ps, start error
                        # 59.52 / 59.22 ps, settled p-p 0.089 / 0.087 ps, trajectories within 0.46 ps,
                        # 72 k points in 832 s against 132 k in 1032 s
VCO_RUN_NS = 4.5        # the kicked VCO is at full swing within 0.5 ns; 3.5 ns (14 cycles) of crossings after 1 ns
MID_TAP = 0.6
GEAR_NS = 300.0         # the sspd's gear (its wake gain step) from the start for this long, as after
                        # a wake; released at 250 ns the model leaves 0.79 ps at slow by 520 ns
FITTED = ("coil", "vco", "vco_buf", "cml_div2", "cml2cmos", "tspc_div8", "lane_driver")
OSCILLATOR = ROOT / "veriloga/vco_phase.va"
FIT_FROM_S = 2e-9       # the fits read the alignment run from here on (tank at full swing)
DIP_WINDOW_S = (1.0e-9, 1.5e-9)   # vtune once the tank swings, before C1 refills C2
# the stand-ins' fixed digital delays ahead of each fitted delay: XSPICE's least, 1 ps, for the
# bridge, and clock plus output of each flip-flop
CHAIN_D2_S = 3e-12
CHAIN_D8_S = 7e-12
# the logic in the settling run (bench/loop_logic.sp): rtl/ and its bench wrapper, compiled by Icarus
# into the run folder; haglo_ctrl's timers that a 600 ns run can't hold are scaled by the wrapper's
# parameters (bench/cosim/lockrun.sv), the product's stay the RTL's defaults
LOGIC_WRAPPER = ROOT / "bench/cosim/lockrun.sv"
LOGIC_TOP = "lockrun"
LOGIC_WINDOW = 2        # the lock check's count window and target, clk_log cycles (product 256): the
                        # check's two counts with their synchronisers' drain take 19 cycles (304 ns),
                        # and the flag rises about 553 ns into the run at tt; a window of 3 puts it
                        # one clk_log cycle before the run's end, 4 about 30 ns after it
LOGIC_DELAY = "1p"      # d_cosim's output delay: XSPICE's least (its default is 1 ns)
LOGIC_SAVES = ("v(locked)", "v(fll_en)", "v(act_clr)", "v(logic_gear)")
LOCKED_STATE = 7        # haglo_ctrl's STATE of LOCKED, LOCK_CHECK 6 (README's register map)
LOCK_CHECK_STATE = 6
JOBS = 3                # ngspice processes at once at most, one core each: band08 beside band24, the
                        # two alignment runs, the model's runs (two at once) and the check runs beside
                        # the settling run


def workers():
    """The pool that runs a bench's ngspice runs, JOBS at most at once, each worker one run at a time."""
    return ProcessPoolExecutor(max_workers=JOBS, mp_context=multiprocessing.get_context("spawn"))


def children_cpu():
    """User CPU of the child processes that have ended and been waited for (with their own children)."""
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def simulate(deck, folder, name, osdi):
    """One ngspice run in a pool worker; returns its CPU. The worker runs one run at a time, so its
    children's CPU over the run is the run's alone. The run starts in a folder of its own (the
    runner writes the folder's .spiceinit as it starts a run, which a run starting beside it in
    the same folder could read half written); its files then move into the run folder under the
    same names."""
    folder = Path(folder)
    slot = folder / f"slot_{name}"
    before = children_cpu()
    try:
        ngspice.run(deck, slot, name, minutes=80, raw=True, osdi=osdi)
    except ngspice.SimulationError as error:
        raise ngspice.SimulationError(str(error).replace(str(slot), str(folder))) from None
    finally:
        if slot.is_dir():
            for path in slot.iterdir():
                if path.name != ".spiceinit":
                    os.replace(path, folder / path.name)
            (slot / ".spiceinit").unlink(missing_ok=True)
            slot.rmdir()
    return children_cpu() - before


class Bench:
    """Runs of one deck kind: the cells' netlists, fixed .param values and compiled models; its
    runs go to a pool (workers()), started by start() or free_start() and read in the order wanted
    by result() or free_result()."""

    def __init__(self, pool, folder, header, netlist, vdd, fixed=None, osdi=(), saves=()):
        self.pool = pool
        self.folder, self.header, self.netlist, self.vdd = Path(folder), header, netlist, vdd
        self.fixed, self.osdi, self.saves = dict(fixed or {}), list(osdi), list(saves)
        self.runs = 0
        self.cpu = 0.0
        self.cpu_of = {}
        self.points_of = {}
        self.points = []    # (band, vtune seen, f) of every free run
        self.last = None    # the saved vectors of the last free run

    def deck(self, params, logic=None):
        """The deck of one run: fll_en and act_clr held (bench/loop_held.sp), or with logic (the
        compiled logic of compile_logic()) driven by the logic in Icarus (bench/loop_logic.sp)."""
        lines = ["HAGLO closed loop bench", f'.include "{self.header}"', f'.include "{corners.stdcell_spice()}"']
        lines += [f'.include "{path}"' for path in self.netlist]
        lines += [f'.include "{ROOT / "netlist/haglo.sp"}"', f'.include "{ROOT / "bench/loop_stimulus.sp"}"']
        if logic is None:
            lines.append(f'.include "{ROOT / "bench/loop_held.sp"}"')
        else:
            lines += [f'.include "{ROOT / "bench/loop_logic.sp"}"',
                      f'.model logic_ctrl d_cosim(simulation="ivlng" sim_args=["{logic}"] delay={LOGIC_DELAY})']
        lines += [f".param {name}={value}" for name, value in {**self.fixed, **params}.items()]
        saves = self.saves + (list(LOGIC_SAVES) if logic is not None else [])
        if saves:
            lines.append(".save " + " ".join(saves))
        return "\n".join(lines) + "\n.end\n"

    def start(self, name, logic=None, **params):
        """Start one ngspice run in the pool (with logic: the logic in Icarus, as deck()); returns
        its name and future."""
        return name, self.pool.submit(simulate, self.deck(params, logic), self.folder, name, self.osdi)

    def result(self, started):
        """Wait for a run from start(); returns its saved vectors."""
        name, future = started
        cpu = future.result()
        self.cpu += cpu
        self.cpu_of[name] = cpu
        self.runs += 1
        data = ngspice.read_raw(self.folder / f"{name}.raw")
        self.points_of[name] = data["time"].size
        return data

    def run(self, name, **params):
        """One ngspice run; returns its saved vectors."""
        return self.result(self.start(name, **params))

    def codes(self, band):
        return {f"cb{bit}v": self.vdd if band >> bit & 1 else 0 for bit in range(5)}

    def free_run(self, name, band, vtune, extra_ns=0.0, c1=None, **params):
        """The VCO free-running (pump side isolated), started with vtune and C1 (c1, else vtune's
        start) at a value: its
        frequency over the crossings after 1 ns, the run, and vtune's time average over those
        crossings. That average is not the starting value: as the tank starts to swing, the
        varactors draw charge from C2 and vtune dips (about 10 mV at tt), then C1 refills it
        through R."""
        return self.free_result(self.free_start(name, band, vtune, extra_ns, c1, **params))

    def free_start(self, name, band, vtune, extra_ns=0.0, c1=None, **params):
        """Start a free run (as free_run); returns what free_result() reads."""
        started = self.start(name, vt0=f"{vtune:.6f}", vc10=f"{vtune if c1 is None else c1:.6f}", isov=self.vdd,
                             tstop=f"{VCO_RUN_NS + extra_ns}n", **self.codes(band), **params)
        return started, band

    def free_result(self, pending):
        """A free run's frequency, run and vtune seen (as free_run), once it has ended."""
        started, band = pending
        name = started[0]
        data = self.result(started)
        t = data["time"]
        osc = measure.crossings(t, vdiff(data), 0.0, "rise")
        late = osc[(osc > 1e-9) & (osc < VCO_RUN_NS * 1e-9)]
        if late.size < 10:
            raise measure.MeasureError(f"{name}: the VCO made {late.size} cycles after 1 ns; it did not start")
        seen = measure.mean_value(t, data["v(xhaglo.vtune)"], late[0], late[-1])
        f = (late.size - 1) / (late[-1] - late[0])
        self.points.append((band, seen, f))
        self.last = data
        return f, data, seen


def compile_logic(folder, band):
    """The settling run's logic: rtl/ and bench/cosim/lockrun.sv compiled by Icarus into
    folder/lockrun.vvp with the band the bench found and the scaled lock check (fixed settings:
    -g2012, top lockrun); its messages in folder/lockrun_compile.log. A missing iverilog or a failed
    compile raises, so the bench fails."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise ngspice.SimulationError("iverilog is not on PATH: bench loop's settling run runs the logic (rtl/) in Icarus")
    sources = [LOGIC_WRAPPER, *sorted((ROOT / "rtl").glob("*.sv"))]
    out = Path(folder) / f"{LOGIC_TOP}.vvp"
    out.unlink(missing_ok=True)
    command = [iverilog, "-g2012", "-s", LOGIC_TOP, f"-P{LOGIC_TOP}.BAND={band}",
               f"-P{LOGIC_TOP}.WINDOW={LOGIC_WINDOW}", "-o", str(out), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    (Path(folder) / f"{LOGIC_TOP}_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not out.is_file():
        first = next((line for line in (done.stderr + done.stdout).splitlines() if line.strip()), "no message")
        raise ngspice.SimulationError(f"iverilog failed on the logic (exit {done.returncode}): {first}")
    return out


def logic_figures(t, data, log_text, vdd):
    """The logic's figures of the settling run: logic_locked (1 when its lock flag rose and held
    to the run's end), logic_locked_ns (when it rose, from the run's start), logic_lock_check_ns
    (its entry into LOCK_CHECK, from its state trace in the log), logic_state_end and
    logic_states (the states it passed, in the trace). Raises when the log holds no state of
    the logic (it did not run)."""
    trace = measure.logic_trace(log_text)
    rose = measure.flag_held(t, data["v(locked)"], vdd / 2)
    check = measure.state_entry(trace, LOCK_CHECK_STATE)
    out = {"logic_locked": int(rose is not None and trace[-1][1] == LOCKED_STATE)}
    if rose is not None:
        out["logic_locked_ns"] = rose * 1e9
    if check is not None:
        out["logic_lock_check_ns"] = check * 1e9
    out["logic_state_end"] = trace[-1][1]
    out["logic_states"] = len(trace)
    out["logic_window_cycles"] = LOGIC_WINDOW
    return out


def vdiff(data):
    return data["v(xhaglo.tankp)"] - data["v(xhaglo.tankn)"]


def band_choice(bench, target):
    """The code whose mid-tap frequency is nearest target, from runs at codes 8 and 24: the
    tank's C is linear in a binary bank's code, so 1/f^2 is too; then one run in that band."""
    log = []
    pending = [(code, bench.free_start(f"band{code:02d}", code, MID_TAP)) for code in (8, 24)]
    for code, started in pending:
        f, _, seen = bench.free_result(started)
        log.append((code, f, seen))
    (c0, f0, _), (c1, f1, _) = log
    band = part_vco.code_nearest(target, c0, f0, c1, f1)
    log.append((band, *bench.free_run(f"band{band:02d}", band, MID_TAP)[::2]))
    return band, log


def lock_voltage(bench, band, target, start):
    """Secant steps on the vtune that the VCO saw (its time average over the measured crossings)
    until the free-running VCO is within 0.2 MHz of target. Returns the start value of the last
    run, its frequency, K_vco, and the vtune that the VCO saw there (the lock voltage)."""
    (v0, f0, s0) = start
    v1 = v0 + (0.05 if f0 > target else -0.05)
    f1, _, s1 = bench.free_run("vlock0", band, v1)
    for step in range(1, 6):
        if abs(f1 - target) < 0.2e6:
            break
        if f1 == f0:
            raise measure.MeasureError("the VCO does not tune with vtune")
        seen = s1 + (target - f1) * (s1 - s0) / (f1 - f0)
        v2 = min(max(v1 + seen - s1, 0.1), bench.vdd - 0.1)
        v0, f0, s0, v1 = v1, f1, s1, v2
        f1, _, s1 = bench.free_run(f"vlock{step}", band, v1)
    if abs(f1 - target) > 1e6:
        raise measure.MeasureError(f"no vtune in 0.1..vdd-0.1 V brings band {band} to {target/1e9:.4f} GHz")
    kvco = (f1 - f0) / (s1 - s0)
    return v1, f1, kvco, s1


def place(data, vdd, tref, trel, offset):
    """From an alignment run whose first reference edge was at tref and /8 release at trel: the
    reference's first edge tref2 such that a VCO rising crossing lies `offset` after the sampling
    instant that edge makes, and the release trel2 that puts the /16's first edge on the refd
    edge nearest it. Returns tref2, trel2 and the refin-to-sampling delay."""
    t, half = data["time"], vdd / 2
    refin = measure.crossings(t, data["v(refin)"], half, "rise")
    sample = measure.crossings(t, data["v(xhaglo.ref)"], half, "fall")
    refd = measure.crossings(t, data["v(xhaglo.refd)"], half, "rise")
    fdiv = measure.crossings(t, data["v(xhaglo.fdiv)"], half, "rise")
    osc = measure.crossings(t, vdiff(data), 0.0, "rise")
    if refin.size < 2 or sample.size < 2 or refd.size < 2 or fdiv.size < 1:
        raise measure.MeasureError("alignment run: missing reference, sampling, refd or /16 edges")
    d_sample = edge_delay(refin, sample)
    d_refd = edge_delay(refin, refd)
    # the reference's first edge moves to tref2 so that the crossing after its sampling instant lies offset later
    wanted = tref + d_sample + offset
    later = osc[osc >= wanted]
    if later.size == 0:
        raise measure.MeasureError("alignment run: no VCO crossing after the wanted sampling instant")
    tref2 = later[0] - d_sample - offset
    # the /16's first edge after the release, and the refd edge it should meet
    first_div = fdiv[fdiv > trel]
    if first_div.size == 0:
        raise measure.MeasureError("alignment run: no /16 edge after the release")
    shift = tref2 + d_refd - first_div[0]
    shift -= round(shift * F_REF) / F_REF  # within half a reference period: meet the nearest refd edge
    return tref2, trel + shift, d_sample


def edge_delay(cause, effect, early=100e-12):
    """Median delay from each of the first three cause edges to the first effect edge after it
    (allowing the effect to lead by up to `early`, as an ideal stand-in may)."""
    delays = []
    for edge in cause[:3]:
        later = effect[effect > edge - early]
        if later.size == 0:
            raise measure.MeasureError("an edge has no following edge")
        delays.append(later[0] - edge)
    return float(np.median(delays))


def delay_after(cause, effect):
    """Median delay of each effect edge from the latest cause edge at or before it (so within one
    period of the cause)."""
    cause, effect = np.asarray(cause, dtype=float), np.asarray(effect, dtype=float)
    delays = [e - cause[cause <= e][-1] for e in effect if np.any(cause <= e)]
    if len(delays) < 3:
        raise measure.MeasureError(f"{len(delays)} effect edges follow a cause edge, 3 needed")
    return float(np.median(delays))


def ramp_2080(t, v, vdd, edge):
    """Median 20-80 % time of a CMOS waveform's rising or falling edges."""
    first, second = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    a = measure.crossings(t, v, first, edge)
    b = measure.crossings(t, v, second, edge)
    times = [b[b > x][0] - x for x in a if np.any(b > x)]
    if len(times) < 3:
        raise measure.MeasureError(f"{len(times)} whole {edge} edges, 3 needed")
    return float(np.median(times))


def positive_delay(delay, period, least=1e-12):
    """A delay moved on by whole periods until it is at least `least`: a divider's steady edges
    are the same a period of its input later."""
    while delay < least:
        delay += period
    return delay


def fit_line(points, band):
    """The oscillator's f(vtune) in the band in use: a least-squares line through the free runs
    (vtune seen, f), as fa at va (their mean vtune) and the slope k1."""
    pts = np.array([(v, f) for b, v, f in points if b == band], dtype=float)
    if pts.shape[0] < 2 or np.ptp(pts[:, 0]) <= 0:
        raise measure.MeasureError(f"fewer than two free runs at distinct vtune in band {band}")
    va = float(np.mean(pts[:, 0]))
    k1, fa = np.polyfit(pts[:, 0] - va, pts[:, 1], 1)
    return {"fit_fnom": N * F_REF, "fit_fa": float(fa), "fit_va": va, "fit_k1": float(k1), "fit_k2": 0.0}


def chain_figures(data, vdd, start=FIT_FROM_S):
    """The tank's amplitude (single-ended peak, the median of each cycle's) and common mode, the
    delays from the tank's rising zero crossing to clk2g's edges and from clk2g's rising edge to
    fdiv's, and the 20-80 % edges of clk2g and fdiv, over the run from `start`."""
    t = data["time"]
    keep = t >= start
    tk, vd = t[keep], vdiff(data)[keep]
    cm = 0.5 * (data["v(xhaglo.tankp)"] + data["v(xhaglo.tankn)"])[keep]
    osc = measure.crossings(tk, vd, 0.0, "rise")
    if osc.size < 8:
        raise measure.MeasureError("alignment run: fewer than 8 tank cycles to fit")
    peaks = [np.max(vd[(tk >= a) & (tk < b)]) for a, b in zip(osc[:-1], osc[1:])]
    clk, fdiv = data["v(xhaglo.clk2g)"][keep], data["v(xhaglo.fdiv)"][keep]
    clk_r = measure.crossings(tk, clk, vdd / 2, "rise")
    clk_f = measure.crossings(tk, clk, vdd / 2, "fall")
    div_r = measure.crossings(tk, fdiv, vdd / 2, "rise")
    div_f = measure.crossings(tk, fdiv, vdd / 2, "fall")
    return {
        "amplitude_v": 0.5 * float(np.median(peaks)),
        "vcm_v": measure.mean_value(tk, cm, osc[0], osc[-1]),
        "period_s": float(np.median(np.diff(osc))),
        "clk2g_rise_s": delay_after(osc, clk_r), "clk2g_fall_s": delay_after(osc, clk_f),
        "fdiv_rise_s": delay_after(clk_r, div_r), "fdiv_fall_s": delay_after(clk_r, div_f),
        "clk2g_tr_s": ramp_2080(tk, clk, vdd, "rise"), "clk2g_tf_s": ramp_2080(tk, clk, vdd, "fall"),
        "fdiv_tr_s": ramp_2080(tk, fdiv, vdd, "rise"), "fdiv_tf_s": ramp_2080(tk, fdiv, vdd, "fall"),
    }


def fit_chain(chain):
    """The stand-ins' .param values from the transistor chain's figures: each digital delay is the
    measured one less the stand-in's fixed element delays and half its output ramp (a linear ramp
    over the whole swing, which the 20-80 % time is 0.6 of), moved on by whole input periods to
    stay positive."""
    period = chain["period_s"]
    ramps = {key: chain[key] / 0.6 for key in ("clk2g_tr_s", "clk2g_tf_s", "fdiv_tr_s", "fdiv_tf_s")}
    return {
        "fit_amp": chain["amplitude_v"], "fit_vcm": chain["vcm_v"],
        "fit_c2c_rise": positive_delay(chain["clk2g_rise_s"] - CHAIN_D2_S - ramps["clk2g_tr_s"] / 2, period),
        "fit_c2c_fall": positive_delay(chain["clk2g_fall_s"] - CHAIN_D2_S - ramps["clk2g_tf_s"] / 2, period),
        "fit_c2c_tr": ramps["clk2g_tr_s"], "fit_c2c_tf": ramps["clk2g_tf_s"],
        "fit_d8_rise": positive_delay(chain["fdiv_rise_s"] - CHAIN_D8_S - ramps["fdiv_tr_s"] / 2, 2 * period),
        "fit_d8_fall": positive_delay(chain["fdiv_fall_s"] - CHAIN_D8_S - ramps["fdiv_tf_s"] / 2, 2 * period),
        "fit_d8_tr": ramps["fdiv_tr_s"], "fit_d8_tf": ramps["fdiv_tf_s"],
    }


def vtune_dip(data, vt0):
    """How far vtune falls below its start as the tank starts to swing (varactor charge drawn
    from C2), read once the tank swings and before C1 refills C2."""
    return vt0 - measure.mean_value(data["time"], data["v(xhaglo.vtune)"], *DIP_WINDOW_S)


def strip_subckts(text, names):
    """A netlist's text without the .subckt blocks of the given names (with their continuation
    lines); raises when one of them is not there."""
    lines = text.split("\n")
    out, skip, found = [], None, set()
    for i, line in enumerate(lines):
        match = re.match(r"(?i)^\s*\.subckt\s+(\S+)", line)
        if skip is None and match and match[1].lower() in names:
            skip = match[1].lower()
            found.add(skip)
            continue
        if skip is not None:
            if re.match(rf"(?i)^\s*\.ends\b", line):
                skip = None
            continue
        out.append(line)
    missing = set(names) - found
    if missing:
        raise measure.MeasureError(f"the cell netlist lacks {', '.join(sorted(missing))}")
    if skip is not None:
        raise measure.MeasureError(f"subcircuit {skip} has no .ends")
    return "\n".join(out)


def fitted_cells(folder, netlist):
    """The settling run's cells: the transistor netlist without the fitted blocks, then the
    stand-ins of bench/fitted."""
    names = {name.lower() for name in FITTED}
    if len(netlist) == 1 and Path(netlist[0]).stem.lower() not in names:
        # signoff's one cell netlist: the fitted blocks cut out of a copy
        cut = Path(folder) / "cells_without_fitted.sp"
        cut.write_text(strip_subckts(Path(netlist[0]).read_text(), names))
        kept = [cut]
    else:
        kept = [Path(p) for p in netlist if Path(p).stem.lower() not in names]
    return kept + [ROOT / "bench/fitted" / f"{name}.sp" for name in FITTED]


def model_tree(corner, folder, band, line, amplitude, jobs=JOBS - 1):
    """The model's parameter set at the corner's temperature (its tree, run in a pool worker,
    with the CPU of its ngspice runs): every part of bench blocks but the
    VCO's measured there, and the VCO section from this bench: the band in use is the fitted
    line through the whole deck's free runs (the VCO in the whole PLL, with every load, is what
    the runs ran), the tank amplitude the alignment run's, and one fine unit's step from two
    point runs of bench/blocks_vco_point.sp. The fine code stays at 7 through the run, so the
    model reads no other band and no fine ramp: those rows repeat the band in use and hold a
    step, as the set's vco.note says."""
    temp = corner["temp"]
    ctx = parts.Context(corner["name"], corner["process"], corner["passives"], corner["vdd"],
                        corner["header_text"], corner["cells"], Path(folder) / "model", temps=(temp,),
                        jobs=max(jobs, 1))   # beside the settling run, JOBS in all
    ctx.tank_amplitude_v = [amplitude]
    tree = {"generated_by": "bench loop, at its corner's temperature", "corner": ctx.corner,
            "process": ctx.process, "passives": ctx.passives, "vdd": ctx.vdd, "f_ref_hz": F_REF,
            "temps_c": list(ctx.temps)}
    # the model needs no noise estimate (its comparison with the settling run is noiseless) and no
    # start after a wake (it never wakes)
    tree.update(blocks.measure_all(ctx, [name for name, _ in blocks.PARTS
                                         if name not in ("vco", "start", "noise")]))
    grid = np.array(part_vco.VTUNE)
    f_band = line["fit_fa"] + line["fit_k1"] * (grid - line["fit_va"])
    f7 = part_vco.point(ctx, temp, "vco_fine_7", band, 7, vt=line["fit_va"])["f_hz"]
    f8 = part_vco.point(ctx, temp, "vco_fine_8", band, 8, vt=line["fit_va"])["f_hz"]
    if f8 >= f7:
        raise measure.MeasureError("the fine unit does not lower f")
    tree["vco"] = {
        "vtune_v": grid.tolist(), "fine_code": [7], "f_hz": [[f_band.tolist()] * part_vco.BANDS],
        "fine_unit_hz": [f7 - f8], "fine_unit_f_hz": [f7],
        "fine_ramp_t_s": [0.0, 1e-12], "fine_ramp_share": [1.0, 1.0], "amplitude_v": [amplitude],
        "band_in_use": band,
        "note": f"band {band} alone is measured (the line through the loop bench's free runs); every "
                "other band repeats it and the fine ramp is a step, since the run keeps the band and fine code 7",
    }
    (Path(folder) / "model_params.json").write_text(json.dumps(tree, indent=1) + "\n")
    return tree, ctx.cpu_s


def div_lead(data, vdd, d_sample):
    """Where the settling run's /16 edges lie: their time after the sampling instant of the
    reference edge before them, the median over its last SETTLE_CYCLES edges."""
    t = data["time"]
    refin = measure.crossings(t, data["v(refin)"], vdd / 2, "rise")
    fdiv = measure.crossings(t, data["v(xhaglo.fdiv)"], vdd / 2, "rise")
    fdiv = fdiv[fdiv > refin[0]][-SETTLE_CYCLES:]
    if fdiv.size < SETTLE_CYCLES:
        raise measure.MeasureError(f"settling run: {fdiv.size} /16 edges, {SETTLE_CYCLES} needed")
    before = refin[np.searchsorted(refin, fdiv) - 1]
    return float(np.median((fdiv - before - d_sample) % (1.0 / F_REF)))


def model_trajectory(p, temp, band, start_v, lead0, n_edges, gear_edges, lead_div):
    """The model's phase error (the transistor bench's sign: positive when the VCO lags) at each
    reference edge of a lock run from the same codes, start error and filter state (start_v: C1's
    node and vtune at the first sampling instant), FLL live, with the
    /16's edges lead_div after the sampling instants, as the settling run's lie, and the PFD
    pairing each /16 edge with the refd edge nearest it at its flip-flops, as in the settling
    run, where no pump pulse reaches the dead zone."""
    period = 1.0 / F_REF
    f = N * F_REF
    fr = (lead0 * f) % 1.0
    # the /16 edge that the VCO's crossing c makes (c - fr)/f + fdiv_delay after the first
    # sampling edge: c = 1 + div_offset
    fdiv_delay = float(p.at(p.fdiv_delay_s, temp))
    offset = int(round((lead_div - fdiv_delay) * f + fr)) - 1
    loop = Loop(p, temp_c=temp, f_ref_hz=F_REF, band=band, fine=7, vtune_v=start_v[1], phase_s=lead0, seed=1,
                div_offset=offset % N)
    loop.v1, loop.v2 = start_v
    # the model's first /16 edge comes from the first crossing after the first sampling edge or
    # later; a refd edge at the PFD more than half a period before it is not its pair
    first = (1 + offset % N - fr) / f + fdiv_delay
    t_ref = refd_offset_s(float(p.at(p.refd_delay_s, temp)) + float(p.at(p.pfd_ref_delay_s, temp)),
                          float(p.at(p.sample_delay_s, temp)), period)
    if first - t_ref > period / 2:
        loop.pfd_from_s = t_ref
    ctl = dict(en=1, cb=band, fb=7, iso=0, preset=0, psel=1, tsel=0, fll_en=1, act_clr=0, div_rstn=1)
    gear_edges = min(max(gear_edges, 0), n_edges)
    pieces = []
    if gear_edges:
        pieces.append(loop.step(gear_edges, Controls(gear=1, **ctl)).phase_error_s)
    if n_edges > gear_edges:
        pieces.append(loop.step(n_edges - gear_edges, Controls(gear=0, **ctl)).phase_error_s)
    return -np.concatenate(pieces)


def wrap(x, period):
    return (np.asarray(x) + period / 2) % period - period / 2


def alignment_power(data, vdd, trel):
    """Power from the supply over the whole reference cycles (refin's rising edges) after the
    /16's first edge following the /8's release at trel, and that window's length."""
    t = data["time"]
    refin = measure.crossings(t, data["v(refin)"], vdd / 2, "rise")
    fdiv = measure.crossings(t, data["v(xhaglo.fdiv)"], vdd / 2, "rise")
    fdiv = fdiv[fdiv > trel]
    if fdiv.size == 0:
        raise measure.MeasureError("alignment run: no /16 edge after the release")
    edges = refin[refin > fdiv[0]]
    if edges.size < 2:
        raise measure.MeasureError("alignment run: no whole reference cycle after the /16's first edge")
    return measure.mean_power(t, vdd, -data["i(vdd)"], edges[0], edges[-1]), edges[-1] - edges[0]


def run(folder, header, netlist, vdd, run_ns, gear_ns=0.0, corner=None, settle_tmax_ps=SETTLE_TMAX_PS):
    started, cpu0 = time.time(), children_cpu()
    pool = workers()
    try:
        settle, out = runs(pool, Path(folder), header, netlist, vdd, run_ns, gear_ns, corner, settle_tmax_ps)
    finally:
        pool.shutdown(cancel_futures=True)
    # the workers have ended and been waited for: their CPU and their runs' count in full
    out["cpu_s"] = children_cpu() - cpu0
    out["wall_s"] = time.time() - started
    out["sim_runs"] = out.pop("sim_runs")
    show(out)
    return {**settle, **out}


def runs(pool, folder, header, netlist, vdd, run_ns, gear_ns, corner, settle_tmax_ps):
    """The steps of run() on the pool; returns the settling run's figures (with power_mw) and the
    rest but cpu_s and wall_s, which run() adds once the pool is shut."""
    import check   # bench/check.py imports this module
    bench = Bench(pool, folder, header, netlist, vdd, fixed={"tmax": f"{TMAX_PS:g}p"}, saves=check.HELD)
    target = N * F_REF

    # the band and its lock voltage, on transistors
    band, search = band_choice(bench, target)
    for code, f, seen in search:
        print(f"* band: cb={code:2d} f = {f/1e9:.5f} GHz (vtune seen {seen:.4f} V)", flush=True)
    vstart, f_free, kvco, vlock = lock_voltage(bench, band, target, (MID_TAP, search[-1][1], search[-1][2]))
    # the logic for the settling run, on this band (a failed compile fails the bench here)
    logic = compile_logic(folder, band)

    # the check runs' alignment (bench/check.py, step 3: the dip of the last secant run added to
    # vtune's start) beside this bench's alignment run on transistors, from which the stand-ins
    # are fitted and the power of the whole deck is read
    check_dip = vtune_dip(bench.last, vstart)
    check_start, check_align = check.start_alignment(bench, band, vlock, check_dip, vdd)
    tref0, trel0 = 6e-9, 5e-9
    _, talign, _ = bench.free_run("align", band, vlock, extra_ns=16.0, tref=f"{tref0}", trel=f"{trel0}")
    chain = chain_figures(talign, vdd)
    dip = vtune_dip(talign, vlock)
    power, power_window = alignment_power(talign, vdd, trel0)
    line = fit_line(bench.points, band)
    fit = {**line, **fit_chain(chain)}
    for name, value in fit.items():
        print(f"* {name} = {value:.6g}", flush=True)
    # the model's parameter runs need only the band, the line and the amplitude: beside what follows
    model = pool.submit(model_tree, corner, folder, band, line, chain["amplitude_v"], JOBS - 1)
    osdi = ngspice.compile_va(OSCILLATOR, folder)
    fitted = Bench(pool, folder, header, fitted_cells(folder, netlist), vdd,
                   fixed={**{k: f"{v:.9g}" for k, v in fit.items()}, "tmax": f"{settle_tmax_ps:g}p"}, osdi=[osdi])
    show({"power_mw": power * 1e3, "power_window_ns": power_window * 1e9})

    # the settling run, placed by the stand-ins' own alignment run
    _, falign, _ = fitted.free_run("fitted_align", band, vlock - dip, extra_ns=16.0, c1=vlock,
                                    tref=f"{tref0}", trel=f"{trel0}")
    fchain = chain_figures(falign, vdd)
    tref, trel, d_sample = place(falign, vdd, tref0, trel0, START_OFFSET)
    print(f"* settling run: {run_ns:g} ns, gear for {gear_ns:g} ns", flush=True)
    tstop = tref + run_ns * 1e-9
    settling = fitted.start("settle", logic=logic, vt0=f"{vlock - dip:.6f}", vc10=f"{vlock:.6f}", isov=0, tstop=f"{tstop:.4e}",
                            tref=f"{tref:.6e}", trel=f"{trel:.6e}", tgear=f"{gear_ns * 1e-9:.4e}", **fitted.codes(band))
    # the check runs on transistors (bench/check.py, steps 3 and 4) beside the settling run
    check_alignment, check_figures = check.check_runs(bench, check_start, check_align, vdd, kvco)
    data = fitted.result(settling)
    t = data["time"]
    figures = measure.lock_figures(t, data["v(refin)"], vdiff(data), vdd / 2, SETTLE_CYCLES,
                                   first_after=tref - 0.1e-9)
    times, errors = figures["errors"]
    period = figures["osc_period_s"]
    window = (times[-SETTLE_CYCLES - 1], times[-1])
    fire = data["v(xhaglo.xfll.fire)"]
    settle = {
        "start_error_ps": figures["start_error_s"] * 1e12,
        "settled_pp_ps": figures["settled_pp_s"] * 1e12,
        "fll_pulses": measure.count_pulses(t, fire, vdd / 2, *window),
        "fll_pulses_run": measure.count_pulses(t, fire, vdd / 2, tref, t[-1]),
        "ratio": figures["ratio"],
        "vtune_end_v": measure.mean_value(t, data["v(xhaglo.vtune)"], times[-2], times[-1]),
        "lock_point_ps": figures["lock_point_s"] * 1e12,
        "settle_cpu_s": fitted.cpu_of["settle"],
        "settle_points": fitted.points_of["settle"],
        "settle_ms_per_point": fitted.cpu_of["settle"] / fitted.points_of["settle"] * 1e3,
        **logic_figures(t, data, (folder / "settle.log").read_text(), vdd),
    }
    show(settle)

    # the model from the settling run's start
    tree, model_cpu = model.result()
    p = Params(tree, with_start=False)
    # the gear falls (tgear, from time zero) after the sampling edge of reference edge
    # gear_edges, from which the model's release is timed
    gear_edges = int(np.floor((gear_ns * 1e-9 - tref - d_sample) * F_REF)) if gear_ns > 0 else 0
    lead_div = div_lead(data, vdd, d_sample)
    # the filter at the first sampling instant: vtune still recovering its start's dip through R
    t_first = times[0] + d_sample
    start_v = (float(np.interp(t_first, t, data["v(xhaglo.xlf.xc1)"])), float(np.interp(t_first, t, data["v(xhaglo.vtune)"])))
    modelled = model_trajectory(p, corner["temp"], band, start_v, -float(errors[0]), errors.size, gear_edges,
                                lead_div)
    np.savetxt(folder / "phase_error.csv", np.column_stack([times, errors, np.interp(times, t, data["v(xhaglo.vtune)"]),
                                                            modelled]),
               delimiter=",", comments="", header="t_s,phase_error_s,vtune_v,model_phase_error_s")

    out = {
        "model_error_pct": measure.trajectory_error_pct(errors, modelled, period),
        "model_cpu_s": model_cpu,
        **fit,
        "clk2g_delay_ps": chain["clk2g_rise_s"] * 1e12, "clk2g_delay_fitted_ps": fchain["clk2g_rise_s"] * 1e12,
        "fdiv_delay_ps": chain["fdiv_rise_s"] * 1e12, "fdiv_delay_fitted_ps": fchain["fdiv_rise_s"] * 1e12,
        "amplitude_v": chain["amplitude_v"], "amplitude_fitted_v": fchain["amplitude_v"],
        "vtune_dip_mv": dip * 1e3,
        "band": band,
        "vtune_lock_v": vlock,
        "f_free_mhz": f_free / 1e6,
        "kvco_mhz_per_v": kvco / 1e6,
        "sample_delay_ps": d_sample * 1e12,
        "run_ns": run_ns,
        "gear_ns": gear_ns,
        "gear_edges": gear_edges,
        "settle_tmax_ps": settle_tmax_ps,
        "div_lead_ps": lead_div * 1e12,
        "check_vtune_dip_mv": check_dip * 1e3,
        "free_cpu_s": bench.cpu - bench.cpu_of["check_align"] - check_figures["check_cpu_s"],
        "fitted_align_cpu_s": fitted.cpu_of["fitted_align"],
        "sim_runs": bench.runs + fitted.runs,
    }
    return {**settle, "power_mw": power * 1e3}, {**check_alignment, **check_figures, **out}


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def setting(parser, args, behavioural=False):
    """Where a bench runs and on what: the run folder, the corner header, the cells' netlists, the
    supply and the corner (name, process, passives, vdd, temp, header_text, cells). Under signoff
    from its SIGNOFF_* variables; by hand from --corner and --out (the header written into the
    folder, the cells from netlist/ with the drawn ones' extraction, their schematics with
    args.schematic, or bench/behavioural with behavioural)."""
    if "SIGNOFF_HEADER" in os.environ:
        env = os.environ
        folder, header = Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"]
        netlist, vdd = [env["SIGNOFF_NETLIST"]], float(env["SIGNOFF_VDD"])
        corner = {"name": env["SIGNOFF_CORNER"], "process": env["SIGNOFF_PROCESS"],
                  "passives": env.get("SIGNOFF_RES") or "typ", "vdd": vdd, "temp": float(env["SIGNOFF_TEMP"]),
                  "header_text": Path(header).read_text(), "cells": env["SIGNOFF_NETLIST"]}
        return folder, header, netlist, vdd, corner
    if not (args.corner and args.out):
        parser.error("by hand, give --corner and --out")
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corners.corner_header(args.corner))
    if behavioural:
        netlist = [ROOT / "bench/behavioural" / f"{name}.sp" for name in blocks.BLOCKS]
    else:
        netlist = corners.cell_files(blocks.BLOCKS, getattr(args, "schematic", False))
    process, passives, vdd, temp = corners.CORNERS[args.corner]
    corner = {"name": args.corner, "process": process, "passives": passives, "vdd": vdd, "temp": temp,
              "header_text": header.read_text(), "cells": netlist}
    return folder, header, netlist, vdd, corner


def main():
    parser = argparse.ArgumentParser(description="the closed-loop bench")
    parser.add_argument("--corner", choices=sorted(corners.CORNERS), help="by hand: the corner")
    parser.add_argument("--out", help="by hand: the run folder")
    parser.add_argument("--run-ns", type=float, default=RUN_NS, help="the settling run's length")
    parser.add_argument("--gear-ns", type=float, default=GEAR_NS, help="gear high for this long from the start")
    parser.add_argument("--tmax-ps", type=float, default=SETTLE_TMAX_PS,
                        help="the settling run's largest time step (and its alignment run's)")
    parser.add_argument("--jobs", type=int,
                        help="by hand: ngspice runs at once at most (the pool's workers; default 3)")
    parser.add_argument("--behavioural", action="store_true",
                        help="by hand: the development stand-ins of bench/behavioural in place of transistors")
    parser.add_argument("--schematic", action="store_true",
                        help="by hand: the drawn cells' schematics (no wire loads) in place of their extraction")
    args = parser.parse_args()
    global JOBS
    JOBS = max(args.jobs, 1) if args.jobs else JOBS
    folder, header, netlist, vdd, corner = setting(parser, args, args.behavioural)
    try:
        run(folder, header, netlist, vdd, args.run_ns, args.gear_ns, corner, args.tmax_ps)
    except (ngspice.SimulationError, measure.MeasureError, ParamsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
