#!/usr/bin/env python3
"""Bench `loop`: the closed loop at one corner, every block as transistors.

Run by signoff as a command bench (it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR), or by hand:

    python3 bench/loop.py --corner tt --out build/runs/loop_tt [--run-ns 600] [--gear-ns 300] [--behavioural]

Steps, one ngspice at a time, each on the whole PLL (netlist/haglo.sp) around
bench/loop_stimulus.sp, with the pump side isolated (iso = 1) until the lock run:
 1. the band: two short free runs at codes 8 and 24 with vtune at the mid tap (0.6 V) and the
    fine code at 7; 1/f^2 is linear in the code of a binary cmim bank, so the code whose mid-tap
    frequency is nearest 16 x f_ref follows, and one run in that band checks it;
 2. the lock voltage of that band: secant steps on vtune until the free-running VCO is within
    0.2 MHz of 16 x f_ref;
 3. an alignment run at that voltage: the VCO's zero crossings and the /16's first edge, from
    which the reference's first edge is placed START_OFFSET off the lock point and the /8's
    release puts the divided edge on refd (the FLL then starts silent, as after a re-phase);
 4. the lock run: pump side connected, FLL live, from those codes and voltages, with the sspd's
    gear high for the first GEAR_NS as after a wake, for the run length RUN_NS (printed);
 5. with --compare (by hand; not yet in the sign-off run, whose loop bench it would take over
    40 minutes a corner): every part of bench blocks measured at the corner's temperature, the
    band in use from the free runs above, and the edge-by-edge model run from the same codes,
    vtune and start error; model_error_pct is the largest difference of the two phase-error
    trajectories over the run, as a share of the start error.
Prints start_error_ps, settled_pp_ps, ratio, power_mw, and the unlimited figures run_ns,
cpu_s, fll_pulses (pump pulses in the settled window), fll_pulses_run, vtune_lock_v, band,
f_free_mhz (and model_error_pct with --compare). Exits non-zero when a simulation or a measurement fails.
"""

import argparse
import json
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from haglo import corners, measure, ngspice  # noqa: E402
from model import vco as model_vco  # noqa: E402
from model.loop import Controls, Loop  # noqa: E402
from model.params import Params, ParamsError  # noqa: E402
import blocks  # noqa: E402
import parts  # noqa: E402

F_REF = 250e6
N = 16
RUN_NS = 600.0          # settling plus 100 ns: the model on each corner's measured figures puts the
                        # last 16 cycles within 0.37 ps (slow), 0.06 (tt), 0.20 (fast) by 600 ns, from
                        # starts of up to 90 ps, with the gear for the first 300 ns
SETTLE_CYCLES = 16      # rows lock*: the last 16 reference cycles
START_OFFSET = 35e-12   # the first sampling edge this far from the VCO's rising zero crossing
VCO_RUN_NS = 4.5        # the kicked VCO is at full swing within 0.5 ns; 3.5 ns (14 cycles) of crossings after 1 ns
MID_TAP = 0.6
GEAR_NS = 300.0         # the sspd's gear (its wake gain step) from the start for this long, as after
                        # a wake; released at 250 ns the model leaves 0.79 ps at slow by 520 ns


class Bench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), header, netlist, vdd
        self.runs = 0
        self.cpu = 0.0
        self.points = []    # (band, vtune seen, f) of every free run

    def deck(self, params):
        lines = ["HAGLO closed loop bench", f'.include "{self.header}"', f'.include "{corners.stdcell_spice()}"']
        lines += [f'.include "{path}"' for path in self.netlist]
        lines += [f'.include "{ROOT / "netlist/haglo.sp"}"', f'.include "{ROOT / "bench/loop_stimulus.sp"}"']
        lines += [f".param {name}={value}" for name, value in params.items()]
        return "\n".join(lines) + "\n.end\n"

    def run(self, name, **params):
        """One ngspice run; returns its saved vectors."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        ngspice.run(self.deck(params), self.folder, name, minutes=80, raw=True)
        self.cpu += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        self.runs += 1
        return ngspice.read_raw(self.folder / f"{name}.raw")

    def codes(self, band):
        return {f"cb{bit}v": self.vdd if band >> bit & 1 else 0 for bit in range(5)}

    def free_run(self, name, band, vtune, extra_ns=0.0, **params):
        """The VCO free-running (pump side isolated), started with vtune at a value: its frequency
        over the crossings after 1 ns, the run, and vtune's time average over those crossings.
        That average is not the starting value: as the tank starts to swing, the varactors draw
        charge from C2 and vtune dips (about 10 mV at tt), then C1 refills it through R."""
        data = self.run(name, vt0=f"{vtune:.6f}", isov=self.vdd, tstop=f"{VCO_RUN_NS + extra_ns}n",
                        **self.codes(band), **params)
        t = data["time"]
        osc = measure.crossings(t, vdiff(data), 0.0, "rise")
        late = osc[(osc > 1e-9) & (osc < VCO_RUN_NS * 1e-9)]
        if late.size < 10:
            raise measure.MeasureError(f"{name}: the VCO made {late.size} cycles after 1 ns; it did not start")
        seen = measure.mean_value(t, data["v(xhaglo.vtune)"], late[0], late[-1])
        f = (late.size - 1) / (late[-1] - late[0])
        self.points.append((band, seen, f))
        return f, data, seen


def vdiff(data):
    return data["v(xhaglo.tankp)"] - data["v(xhaglo.tankn)"]


def band_choice(bench, target):
    """The code whose mid-tap frequency is nearest target, from runs at codes 8 and 24: the
    tank's C is linear in a binary bank's code, so 1/f^2 is too; then one run in that band."""
    log = []
    for code in (8, 24):
        f, _, seen = bench.free_run(f"band{code:02d}", code, MID_TAP)
        log.append((code, f, seen))
    (c0, f0, _), (c1, f1, _) = log
    x0, x1 = f0 ** -2, f1 ** -2
    if x1 <= x0:
        raise measure.MeasureError("the VCO does not fall in frequency with the coarse code")
    band = int(min(max(round(c0 + (target ** -2 - x0) / (x1 - x0) * (c1 - c0)), 0), 31))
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


def align(bench, band, vlock, tref, trel):
    """Place the first reference edge START_OFFSET after a VCO rising crossing (counted from the
    sampling instant), and the /8's release so that the divided edge meets refd."""
    f, data, _ = bench.free_run("align", band, vlock, extra_ns=12.0, tref=f"{tref}", trel=f"{trel}")
    t, half = data["time"], bench.vdd / 2
    refin = measure.crossings(t, data["v(refin)"], half, "rise")
    sample = measure.crossings(t, data["v(xhaglo.ref)"], half, "fall")
    refd = measure.crossings(t, data["v(xhaglo.refd)"], half, "rise")
    fdiv = measure.crossings(t, data["v(xhaglo.fdiv)"], half, "rise")
    osc = measure.crossings(t, vdiff(data), 0.0, "rise")
    if refin.size < 2 or sample.size < 2 or refd.size < 2 or fdiv.size < 1:
        raise measure.MeasureError("alignment run: missing reference, sampling, refd or /16 edges")
    d_sample = edge_delay(refin, sample)
    d_refd = edge_delay(refin, refd)
    # the reference's first edge moves to tref2 so that the crossing after its sampling instant lies START_OFFSET later
    wanted = tref + d_sample + START_OFFSET
    crossing = osc[osc >= wanted][0]
    tref2 = crossing - d_sample - START_OFFSET
    # the /16's first edge after the release, and the refd edge it should meet
    first_div = fdiv[fdiv > trel][0]
    refd_first = tref2 + d_refd
    shift = refd_first - first_div
    shift -= round(shift * F_REF) / F_REF  # within half a reference period: meet the nearest refd edge
    return tref2, trel + shift, d_sample, f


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


def model_parameters(corner, folder, band, points):
    """The model's parameter set at the corner's temperature: every part of bench blocks measured
    there, and the band in use taken from the whole deck's own free runs (a straight line through
    their frequency against the vtune that the VCO saw), since the VCO in the whole PLL, with
    every load, is what the lock run ran."""
    ctx = parts.Context(corner["name"], corner["process"], corner["passives"], corner["vdd"],
                        corner["header_text"], corner["cells"], Path(folder) / "model", temps=(corner["temp"],))
    tree = {"generated_by": "bench loop, at its corner's temperature", "corner": ctx.corner,
            "process": ctx.process, "passives": ctx.passives, "vdd": ctx.vdd, "f_ref_hz": F_REF,
            "temps_c": list(ctx.temps)}
    tree.update(blocks.measure_all(ctx, [name for name, _ in blocks.PARTS]))
    seen, f = np.array([(v, f) for b, v, f in points if b == band]).T
    if seen.size < 2:
        raise measure.MeasureError("fewer than two free runs in the band in use")
    slope, intercept = np.polyfit(seen, f, 1)
    vco = tree["vco"]
    grid = np.asarray(vco["vtune_v"], dtype=float)
    f7 = slope * grid + intercept
    # the table stands at its fine code; the runs had code 7 (model/vco.py: f = f_table - (n - code) step)
    step = model_vco.fine_step_hz(vco["fine_unit_hz"][0], vco["fine_unit_f_hz"][0], f7)
    vco["f_hz"][0][band] = (f7 + (7 - vco["fine_code"][0]) * step).tolist()
    (Path(folder) / "model_params.json").write_text(json.dumps(tree, indent=1) + "\n")
    return Params(tree), ctx.cpu_s, slope


def model_trajectory(p, temp, band, vlock, lead0, n_edges, gear_edges):
    """The model's phase error (the transistor bench's sign: positive when the VCO lags) at each
    reference edge of a lock run from the same codes, vtune and start error, FLL live, with the
    /16's edges placed on refd as the lock run's alignment places them."""
    period = 1.0 / F_REF
    refd_offset = (float(p.at(p.refd_delay_s, temp)) - float(p.at(p.sample_delay_s, temp))) % period
    # the /16 edge that a VCO crossing c cycles after the first sampling edge makes comes
    # fdiv_delay later: the cycle whose edge meets refd
    cycles = (refd_offset - float(p.at(p.fdiv_delay_s, temp))) * N * F_REF
    loop = Loop(p, temp_c=temp, f_ref_hz=F_REF, band=band, fine=7, vtune_v=vlock, phase_s=lead0, seed=1,
                div_offset=int(round(cycles)) % N - 1)
    ctl = dict(en=1, cb=band, fb=7, iso=0, preset=0, psel=1, tsel=0, fll_en=1, act_clr=0, div_rstn=1)
    gear_edges = min(max(gear_edges, 0), n_edges)
    pieces = []
    if gear_edges:
        pieces.append(loop.step(gear_edges, Controls(gear=1, **ctl)).phase_error_s)
    if n_edges > gear_edges:
        pieces.append(loop.step(n_edges - gear_edges, Controls(gear=0, **ctl)).phase_error_s)
    return -np.concatenate(pieces)


def run(folder, header, netlist, vdd, run_ns, gear_ns=0.0, corner=None, compare=False):
    bench = Bench(folder, header, netlist, vdd)
    target = N * F_REF
    started = time.time()
    band, search = band_choice(bench, target)
    for code, f, seen in search:
        print(f"* band: cb={code:2d} f = {f/1e9:.5f} GHz (vtune seen {seen:.4f} V)", flush=True)
    _, f_free, kvco, vlock = lock_voltage(bench, band, target, (MID_TAP, search[-1][1], search[-1][2]))
    # the lock run starts at the vtune the VCO saw at 16 x f_ref: C1 holds it, vtune dips as in
    # the VCO runs and comes back to it through R within a few R*C2
    tref, trel = 6e-9, 5e-9
    tref, trel, d_sample, f_align = align(bench, band, vlock, tref, trel)
    tstop = tref + run_ns * 1e-9
    data = bench.run("lock", vt0=f"{vlock:.6f}", isov=0, tstop=f"{tstop:.4e}", tref=f"{tref:.6e}",
                     trel=f"{trel:.6e}", tgear=f"{gear_ns * 1e-9:.4e}", **bench.codes(band))
    t = data["time"]
    figures = measure.lock_figures(t, data["v(refin)"], vdiff(data), vdd / 2, SETTLE_CYCLES,
                                   first_after=tref - 0.1e-9)
    times, errors = figures["errors"]
    window = (times[-SETTLE_CYCLES - 1], times[-1])
    power = measure.mean_power(t, vdd, -data["i(vdd)"], *window)
    fire = data["v(xhaglo.xfll.fire)"]
    pulses = measure.count_pulses(t, fire, vdd / 2, *window)
    pulses_run = measure.count_pulses(t, fire, vdd / 2, tref, t[-1])
    columns = [times, errors, np.interp(times, t, data["v(xhaglo.vtune)"])]
    extra = {}
    if compare:
        p, model_cpu, slope = model_parameters(corner, Path(folder), band, bench.points)
        modelled = model_trajectory(p, corner["temp"], band, vlock, -float(errors[0]), errors.size,
                                    int(round(gear_ns * 1e-9 * F_REF)))
        columns.append(modelled)
        extra = {"model_error_pct": measure.trajectory_error_pct(errors, modelled, figures["osc_period_s"]),
                 "model_cpu_s": model_cpu,
                 "kvco_deck_mhz_per_v": slope / 1e6}
    np.savetxt(Path(folder) / "phase_error.csv", np.column_stack(columns), delimiter=",", comments="",
               header="t_s,phase_error_s,vtune_v" + (",model_phase_error_s" if compare else ""))
    out = {
        "start_error_ps": figures["start_error_s"] * 1e12,
        "settled_pp_ps": figures["settled_pp_s"] * 1e12,
        "ratio": figures["ratio"],
        "power_mw": power * 1e3,
        "run_ns": run_ns,
        "gear_ns": gear_ns,
        "cpu_s": bench.cpu,  # the lock run and its VCO runs; model_cpu_s: the parts at the corner
        "wall_s": time.time() - started,
        "sim_runs": bench.runs,
        "fll_pulses": pulses,
        "fll_pulses_run": pulses_run,
        "band": band,
        "vtune_lock_v": vlock,
        "vtune_end_v": float(np.interp(t[-1], t, data["v(xhaglo.vtune)"])),
        "f_free_mhz": f_free / 1e6,
        "kvco_mhz_per_v": kvco / 1e6,
        "sample_delay_ps": d_sample * 1e12,
        **extra,
    }
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return out


def main():
    parser = argparse.ArgumentParser(description="the closed-loop bench")
    parser.add_argument("--corner", choices=sorted(corners.CORNERS), help="by hand: the corner")
    parser.add_argument("--out", help="by hand: the run folder")
    parser.add_argument("--run-ns", type=float, default=RUN_NS)
    parser.add_argument("--gear-ns", type=float, default=GEAR_NS, help="gear high for this long from the start")
    parser.add_argument("--behavioural", action="store_true", help="by hand: the behavioural stand-ins of bench/behavioural")
    parser.add_argument("--compare", action="store_true", help="step 5: the model's comparison (by hand only, for now)")
    args = parser.parse_args()
    if "SIGNOFF_HEADER" in os.environ:
        env = os.environ
        folder, header = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"]
        netlist, vdd = [env["SIGNOFF_NETLIST"]], float(env["SIGNOFF_VDD"])
        corner = {"name": env["SIGNOFF_CORNER"], "process": env["SIGNOFF_PROCESS"],
                  "passives": env.get("SIGNOFF_RES") or "typ", "vdd": vdd, "temp": float(env["SIGNOFF_TEMP"]),
                  "header_text": Path(header).read_text(), "cells": env["SIGNOFF_NETLIST"]}
    else:
        if not (args.corner and args.out):
            parser.error("by hand, give --corner and --out")
        folder = Path(args.out).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(corners.corner_header(args.corner))
        where = ROOT / ("bench/behavioural" if args.behavioural else "netlist")
        netlist = [where / f"{name}.sp" for name in blocks.BLOCKS]
        process, passives, vdd, temp = corners.CORNERS[args.corner]
        corner = {"name": args.corner, "process": process, "passives": passives, "vdd": vdd, "temp": temp,
                  "header_text": header.read_text(), "cells": netlist}
    try:
        run(folder, header, netlist, vdd, args.run_ns, args.gear_ns, corner, args.compare)
    except (ngspice.SimulationError, measure.MeasureError, ParamsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
