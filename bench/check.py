#!/usr/bin/env python3
"""The check runs: ten reference cycles of the whole PLL on transistors, started in lock, twice.

Bench `loop` (bench/loop.py) runs them beside its settling run, from its own band and lock
voltage (steps 1 and 2 below), and prints their figures; by hand, while designing, this file
runs them alone:

    python3 bench/check.py --corner tt --out build/runs/check_tt [--tmax-ps 5]

The second of the specification's two runs: every block as transistors (netlist/haglo.sp around
bench/loop_stimulus.sp), started in lock from the bench's own short VCO runs, for the VCO's
start-up and CHECK_CYCLES + 1 reference cycles, once with the first reference edge
CHECK_OFFSET after the lock phase and once CHECK_OFFSET before it. Whatever the two runs share
(the VCO's small frequency miss, the detector's offset at the lock phase) drops out of their
difference, which is the loop's correction of the phase offset.

Steps, with the pump side isolated (iso = 1) until the check runs (the functions of
bench/loop.py); runs that need nothing of each other run side by side, at most loop.JOBS ngspice
processes at once:
 1. the band: free runs at codes 8 and 24 (side by side) with vtune at the mid tap, and one in the
    band whose mid-tap frequency is nearest 16 x f_ref;
 2. the lock voltage of that band: secant steps on vtune until the free-running VCO is within
    0.2 MHz of 16 x f_ref; the last of those runs gives vtune's dip as the tank starts (the
    varactors draw charge from C2), which each later run adds to vtune's start, C1's node
    starting at the lock voltage;
 3. the alignment run: the VCO free-running from that start, the reference's first edge at
    TREF0 and its frequency 16 x f_ref / (16 + 1/SLIDE_CYCLES), so that the tank's phase at the
    sampling instant moves on by 1/SLIDE_CYCLES of its period each cycle; the detector's held
    voltage (hp - hn, weighted by the pump's pulse) against the tank's phase at the sampling
    edge gives the lock phase, where the held voltage rises through zero (the fit of
    parts/detector.py), and the run gives the refin-to-sampling delay and the VCO's edges that
    place the check runs (the reference's first edge is the same at any frequency);
 4. the check runs, side by side: pump side connected, gear low, FLL live, the first reference
    edge placed so that the tank's rising zero crossing lies CHECK_OFFSET later (the late run, the
    VCO lagging) and earlier (the early run) than at the lock phase, and the /8's release on refd.

Prints, each figure of the run named:
  check runs  check_ratio and check_power_mw (the late run, over its last CHECK_CYCLES cycles),
              check_count_misses (reference cycles of either run without exactly 16 VCO cycles),
              correction_sign_ok (1 when the late run less the early run moves both C1's node
              and vtune's mean the way that pulls the phase toward the lock phase),
              check_start_ps and check_end_ps (the late run's phase error less the lock phase's
              at its first and last reference edge), check_early_start_ps, check_dxc1_mv and
              check_dvtune_mv (late less early), check_cpu_s (both runs)
  alignment   check_lock_phase_rad (the tank's phase at the sampling edge where the held voltage
              rises through zero), check_lock_point_ps (refin's edge to the tank's rising zero
              crossing at the lock phase), check_held_amplitude_mv, check_held_fit_rms_mv,
              check_sample_delay_ps, check_align_cpu_s
  the bench   (by hand) band, vtune_lock_v, f_free_mhz, kvco_mhz_per_v, check_vtune_dip_mv, free_cpu_s, cpu_s
              (the user CPU of every child process: the ngspice runs and their worker processes),
              wall_s
By hand it exits non-zero when a simulation or a measurement fails, and after printing every
figure when correction_sign_ok is 0 or check_count_misses is not 0; in bench loop the rows
check_count and check_correction judge those two figures.
"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from haglo import corners, measure, ngspice  # noqa: E402
import loop  # noqa: E402
import parts  # noqa: E402
from loop import F_REF, N, MID_TAP, show, vdiff  # noqa: E402
from parts.detector import lock_phase  # noqa: E402

CHECK_OFFSET = 3e-12    # the first reference edge this far off the lock phase, each way; the lock
                        # phase found here lies 1.1 / 1.2 / 4.0 ps from bench loop's settled lock
                        # point at tt / slow / fast (the detector's offset, the stand-ins' tank),
                        # an offset that the two runs' difference drops: 3 ps each way gave a clear
                        # sign at every corner (C1 -0.14 to -0.28 mV, vtune -1.5 to -1.8 mV)
CHECK_CYCLES = 10       # ten reference cycles on transistors after the VCO's start
SLIDE_CYCLES = 6        # the alignment run's sampling instants step through the tank's period in six
TREF0, TREL0 = 6e-9, 5e-9   # the alignment run's first reference edge and /8 release (as bench loop's)
HOLD_S = 1.8e-9         # the held voltage read over this much of the 2 ns hold after each sampling edge
HELD = ("v(xhaglo.xsspd.hp)", "v(xhaglo.xsspd.hn)", "v(xhaglo.pulse)")


def tank_phase_at(t, osc):
    """The tank's phase (rad, 0 at a rising zero crossing) at each time t, interpolated between
    the rising crossings osc around it."""
    t = np.asarray(t, dtype=float)
    k = np.searchsorted(osc, t)
    if np.any(k < 1) or np.any(k >= osc.size):
        raise measure.MeasureError("a sampling edge lies outside the tank's crossings")
    before, after = osc[k - 1], osc[k]
    return 2 * np.pi * (t - before) / (after - before)


def held_per_cycle(data, vdd, hold_s, after=0.0):
    """Each sampling edge (ref falling) after `after` and the detector's held voltage after it:
    hp - hn weighted by the pump's pulse over the hold that follows (hold_s long)."""
    t = data["time"]
    held, pulse = data[HELD[0]] - data[HELD[1]], data[HELD[2]] / vdd
    edges = measure.crossings(t, data["v(xhaglo.ref)"], vdd / 2, "fall")
    edges = edges[edges > after]
    rows = []
    for edge in edges:
        if edge + hold_s > t[-1]:
            break
        m = (t >= edge) & (t <= edge + hold_s)
        weight = np.trapezoid(pulse[m], t[m])
        if weight <= 0:
            raise measure.MeasureError(f"alignment run: no pump pulse after the sampling edge at {edge * 1e9:.2f} ns")
        rows.append((edge, np.trapezoid(held[m] * pulse[m], t[m]) / weight))
    if not rows:
        raise measure.MeasureError("alignment run: no whole hold after a sampling edge")
    rows = np.array(rows)
    return rows[:, 0], rows[:, 1]


def find_lock_phase(edges, held, osc):
    """The lock phase from the alignment run's slide: the tank's phase at the sampling edge where
    the held voltage rises through zero (a fit A sin(phase - p0) + c). Returns p0, A and the
    fit's rms residual; raises unless the sampled phases cover the period."""
    phase = tank_phase_at(edges, osc)
    if phase.size < 5:
        raise measure.MeasureError(f"{phase.size} sampling edges in the slide, 5 needed")
    ring = np.sort(phase % (2 * np.pi))
    gaps = np.diff(np.concatenate([ring, [ring[0] + 2 * np.pi]]))
    if np.max(gaps) > 2 * np.pi / 3:
        raise measure.MeasureError("the slide's sampling phases leave a gap of over a third of the period")
    p0, amp = lock_phase(phase, held)
    fit = amp * np.sin(phase - p0)
    rms = float(np.sqrt(np.mean((held - fit - np.mean(held - fit)) ** 2)))
    return p0, amp, rms


def correction(start_s, dxc1, dvtune, k1):
    """1 when C1's node and vtune's mean both move the way that pulls the phase toward the lock
    point: a VCO that lags (positive error) needs f to rise, so vtune moves by the sign of
    error times df/dvtune."""
    wanted = np.sign(start_s) * np.sign(k1)
    return int(wanted != 0 and np.sign(dxc1) == wanted and np.sign(dvtune) == wanted)


def check_figures(data, vdd, tref, lock_point, period):
    """A check run's figures: its phase error less the lock phase's at each reference edge, the
    ratio and power over the last CHECK_CYCLES cycles, the VCO's whole cycles in each reference
    cycle, and how C1's node and vtune's mean over a reference cycle moved from the first cycle
    to the last."""
    t = data["time"]
    figures = measure.lock_figures(t, data["v(refin)"], vdiff(data), vdd / 2, CHECK_CYCLES,
                                   first_after=tref - 0.1e-9)
    ref = measure.crossings(t, data["v(refin)"], vdd / 2, "rise")
    osc = measure.crossings(t, vdiff(data), 0.0, "rise")
    times, raw = measure.phase_error(ref[ref >= tref - 0.1e-9], osc)
    errors = loop.wrap(raw - lock_point, period)
    window = (times[-CHECK_CYCLES - 1], times[-1])
    counts = np.diff(np.searchsorted(osc, times))
    vt, xc1 = data["v(xhaglo.vtune)"], data["v(xhaglo.xlf.xc1)"]
    return {
        "check_ratio": figures["ratio"],
        "check_count_misses": int(np.count_nonzero(counts != N)),
        "power_mw": measure.mean_power(t, vdd, -data["i(vdd)"], *window) * 1e3,
        "check_start_ps": float(errors[0]) * 1e12,
        "check_end_ps": float(errors[-1]) * 1e12,
        "check_dxc1_mv": (np.interp(times[-1], t, xc1) - np.interp(times[0], t, xc1)) * 1e3,
        "check_dvtune_mv": (measure.mean_value(t, vt, times[-2], times[-1])
                            - measure.mean_value(t, vt, times[0], times[1])) * 1e3,
    }


def run(folder, header, netlist, vdd, tmax_ps=loop.TMAX_PS):
    started, cpu0 = time.time(), loop.children_cpu()
    pool = loop.workers()
    try:
        alignment, check, out = runs(pool, folder, header, netlist, vdd, tmax_ps)
    finally:
        pool.shutdown(cancel_futures=True)
    # the workers have ended and been waited for: their CPU and their runs' count in full
    out["cpu_s"] = loop.children_cpu() - cpu0
    out["wall_s"] = time.time() - started
    out["sim_runs"] = out.pop("sim_runs")
    show(out)
    return {**alignment, **check, **out}


def start_alignment(bench, band, vlock, dip, vdd):
    """Start the alignment run (step 3) from the lock voltage and the dip; returns the check
    runs' start (codes, vtune and C1's node) and the run's handle for check_runs()."""
    start = dict(vt0=f"{vlock + dip:.6f}", vc10=f"{vlock:.6f}", **bench.codes(band))
    f_slide = N * F_REF / (N + 1.0 / SLIDE_CYCLES)
    t_slide = 1.0 / f_slide
    started = bench.start("check_align", **start, isov=vdd, fref=f"{f_slide:.9g}", tref=f"{TREF0}",
                          trel=f"{TREL0}", tstop=f"{TREF0 + (SLIDE_CYCLES - 1) * t_slide + HOLD_S + 0.3e-9:.4e}")
    return start, started


def check_runs(bench, start, align_started, vdd, kvco):
    """Steps 3 and 4 from the alignment run started by start_alignment(): the lock phase, then the
    two check runs side by side; returns the alignment's figures and the check runs'."""
    align = bench.result(align_started)
    osc = measure.crossings(align["time"], vdiff(align), 0.0, "rise")
    edges, held = held_per_cycle(align, vdd, HOLD_S, after=TREF0)
    p0, amp, rms = find_lock_phase(edges[:SLIDE_CYCLES], held[:SLIDE_CYCLES], osc)
    period = float(np.median(np.diff(osc[osc > loop.FIT_FROM_S])))
    # at the lock phase the tank's rising zero crossing lies p0 of its phase before the sampling edge
    lock_offset = -p0 / (2 * np.pi) * period
    _, _, d_sample = loop.place(align, vdd, TREF0, TREL0, lock_offset)
    lock_point = float(loop.wrap(d_sample + lock_offset, period))
    alignment = {"check_lock_phase_rad": p0, "check_lock_point_ps": lock_point * 1e12,
                 "check_held_amplitude_mv": amp * 1e3, "check_held_fit_rms_mv": rms * 1e3,
                 "check_sample_delay_ps": d_sample * 1e12, "check_align_cpu_s": bench.cpu_of["check_align"]}

    # the check runs side by side, the first reference edge CHECK_OFFSET after the lock phase and before it
    pending = []
    for name, offset in (("check", CHECK_OFFSET), ("check_early", -CHECK_OFFSET)):
        tref_c, trel_c, _ = loop.place(align, vdd, TREF0, TREL0, lock_offset + offset)
        tstop_c = tref_c + (CHECK_CYCLES + 1.5) / F_REF
        print(f"* {name} run: {tstop_c * 1e9:.1f} ns, the first reference edge at {tref_c * 1e9:.4f} ns",
              flush=True)
        started = bench.start(name, **start, isov=0, tstop=f"{tstop_c:.4e}", tref=f"{tref_c:.6e}",
                              trel=f"{trel_c:.6e}", tgear=0)
        pending.append((name, tref_c, started))
    figures = {name: check_figures(bench.result(started), vdd, tref_c, lock_point, period)
               for name, tref_c, started in pending}
    late, early = figures["check"], figures["check_early"]
    check = {
        "check_ratio": late["check_ratio"], "check_power_mw": late["power_mw"],
        "check_count_misses": late["check_count_misses"] + early["check_count_misses"],
        "check_start_ps": late["check_start_ps"], "check_end_ps": late["check_end_ps"],
        "check_early_start_ps": early["check_start_ps"],
        "check_dxc1_mv": late["check_dxc1_mv"] - early["check_dxc1_mv"],
        "check_dvtune_mv": late["check_dvtune_mv"] - early["check_dvtune_mv"],
    }
    check["correction_sign_ok"] = correction(late["check_start_ps"] - early["check_start_ps"],
                                             check["check_dxc1_mv"], check["check_dvtune_mv"], kvco)
    check["check_cpu_s"] = bench.cpu_of["check"] + bench.cpu_of["check_early"]
    return alignment, check


def runs(pool, folder, header, netlist, vdd, tmax_ps):
    """The steps of run() on the pool; returns the alignment's figures, the check runs' and the
    bench's but cpu_s and wall_s, which run() adds once the pool is shut."""
    bench = loop.Bench(pool, folder, header, netlist, vdd, fixed={"tmax": f"{tmax_ps:g}p"}, saves=HELD)
    target = N * F_REF

    # the band and its lock voltage, on transistors; the last run's dip as the tank starts
    band, search = loop.band_choice(bench, target)
    for code, f, seen in search:
        print(f"* band: cb={code:2d} f = {f/1e9:.5f} GHz (vtune seen {seen:.4f} V)", flush=True)
    vstart, f_free, kvco, vlock = loop.lock_voltage(bench, band, target, (MID_TAP, search[-1][1], search[-1][2]))
    dip = loop.vtune_dip(bench.last, vstart)
    free_cpu = bench.cpu
    print(f"* lock voltage {vlock:.5f} V, dip {dip * 1e3:.2f} mV", flush=True)

    # the alignment run, then the check runs
    start, align_started = start_alignment(bench, band, vlock, dip, vdd)
    alignment, check = check_runs(bench, start, align_started, vdd, kvco)
    show(alignment)
    show(check)
    out = {"band": band, "vtune_lock_v": vlock, "f_free_mhz": f_free / 1e6, "kvco_mhz_per_v": kvco / 1e6,
           "check_vtune_dip_mv": dip * 1e3, "tmax_ps": tmax_ps, "free_cpu_s": free_cpu, "sim_runs": bench.runs}
    return alignment, check, out


def main():
    parser = argparse.ArgumentParser(description="the check runs on transistors")
    parser.add_argument("--corner", choices=sorted(corners.CORNERS), help="by hand: the corner")
    parser.add_argument("--out", help="by hand: the run folder")
    parser.add_argument("--tmax-ps", type=float, default=loop.TMAX_PS, help="the largest time step of every run")
    parser.add_argument("--schematic", action="store_true",
                        help="by hand: the drawn cells' schematics (no wire loads) in place of their extraction")
    args = parser.parse_args()
    os.nice(parts.NICE)   # below bench loop's (parts.NICE)
    folder, header, netlist, vdd, _ = loop.setting(parser, args)
    try:
        out = run(folder, header, netlist, vdd, args.tmax_ps)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not out["correction_sign_ok"]:
        print("error: the check runs' correction has the wrong sign", file=sys.stderr)
        return 1
    if out["check_count_misses"]:
        print(f"error: {out['check_count_misses']} reference cycles of the check runs without {N} VCO cycles",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
