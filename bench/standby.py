#!/usr/bin/env python3
"""Bench `standby`: standby power, the filter's droop and the wake on transistors, at one corner.

By hand, outside sign-off (CI's budget has no room for it):

    python3 bench/standby.py --corner tt --out build/runs/standby_tt [--parts power,droop,wake]

At the corner's process and supply (runs side by side, at most JOBS):
 1. power: the whole IP (netlist/haglo.sp, every block as transistors, the detector extracted)
    in bench/standby_ip.sp with the controls as haglo_ctrl sets them in STANDBY, the reference
    running, at -40, 27 and 125 C; the mean supply current over POWER_CYCLES reference cycles (one
    clk_log cycle) from reference edge POWER_FIRST_EDGE; standby_power_mw is the worst of the three;
2. droop: the same deck at T_SLEEP (125 C) with the reference held, vtune held through 1 ohm at
    each of WINDOW_V and at the lock voltage: Vhold's current is the whole node's leakage (the
    filter's C1 through R and C2, the iso switch, the detector's and helper's pumps behind it,
    the varactors' wells and the window comparators' inputs); the drift over STANDBY_S is that
    current over C1 + C2 (bench blocks' filter part at T_SLEEP; the varactors' own capacitance,
    which would slow the drift, is left out); its frequency through K_vco of the band in use
    (free runs of bench/spur_vco.sp at each point and DKVCO_V above it);
3. wake: the loop locked at T_SLEEP in the band in use sleeps STANDBY_S and wakes at T_WAKE
    (10 C colder: the cooling raises f and the droop lowers vtune, which raises f too, so the two
    add); the oscillator is fitted at T_WAKE in that band (bench/parts/oscillator.py, the ideal
    tank's h) and the model's parameter set measured there (bench/loop.py's model_tree, the band
    a line through the fitted curve at the start and at the lock voltage). The restart phase is
    the one of RESTART_PHASES that gives the model its largest phase error 1 us after wake from
    this start. An alignment run of bench/standby_wake.sp (pump side open, the reference slid
    through the tank's period) gives the lock phase; the wake run then starts with vtune and C1 at
    the lock voltage less the droop, en rising at T_EN, the pump side joined PUMP_S later and
    geared for GEAR_S, to WAKE_READ_S after en. Its phase error at each sampling instant (the
    tank's next rising zero crossing against the lock phase, positive when the VCO lags) at the
    last instant by WAKE_READ_S is wake_error_tr_ps, and its mean and peak-to-peak from
    SETTLED_FROM_S to then (the loop's own lock point) wake_tr_settled_ps and
    wake_tr_settled_pp_ps; the model from the run's own first error,
    vtune and C1 gives wake_error_model_ps.

Prints each figure as `name = number` (per temperature and vtune point, then the worst), with
cpu_s of each part and in all; exits non-zero when a simulation or a measurement fails.
"""

import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from haglo import corners, measure, ngspice  # noqa: E402
from model.loop import Controls, Loop  # noqa: E402
from model.params import Params, ParamsError  # noqa: E402
import blocks  # noqa: E402
import loop  # noqa: E402
import parts  # noqa: E402
import spur  # noqa: E402
from parts import filter as part_filter  # noqa: E402
from parts import oscillator  # noqa: E402

F_REF = 250e6
N = 16
TARGET = N * F_REF
JOBS = 2
DECK_IP = "bench/standby_ip.sp"
DECK_WAKE = "bench/standby_wake.sp"
POWER_TEMPS = (-40.0, 27.0, 125.0)
POWER_FIRST_EDGE = 2        # the reference's third rising edge (9 ns): the /4 and ref_buf settled by then
POWER_CYCLES = 4            # one clk_log cycle (the /4's whole period)
POWER_TSTOP = "26n"
POWER_TMAX = "20p"
LEAK_TSTOP = "5n"           # the held node's current is its operating point's; a short run reads it
T_SLEEP = 125.0
T_WAKE = 115.0
STANDBY_S = 500e-6
WINDOW_V = (0.25, 0.6, 0.95)
DKVCO_V = 0.05              # K_vco from free runs at v and v + DKVCO_V (v - DKVCO_V at the top end)
FIT_V = tuple(round(0.04 * k, 3) for k in range(-4, 5))   # the oscillator's fit: 9 points about the start
FINE = 7
TREF = 2e-9
T_EN = TREF + 2e-9          # en mid-way between reference edges: the pump joins mid-cycle too
PUMP_S = 64e-9              # haglo_ctrl: PUMP_CYC = 4 clk_log cycles
GEAR_S = 512e-9             # haglo_ctrl: GEAR_CYC = 32 clk_log cycles
WAKE_READ_S = 1e-6
SETTLED_FROM_S = 0.8e-6     # the loop's own lock point: the mean error from here to WAKE_READ_S
WAKE_TMAX_PS = 10.0         # bench loop's settling run's step: the oscillator integrates its phase
ALIGN_TMAX_PS = 5.0
RESTART_PHASES = 32
PARTS = ("power", "droop", "wake")


# ---- measurements ----

def mean_over_cycles(t, x, edges, first, count):
    """Time average of x over `count` whole cycles between edges[first] and edges[first + count]."""
    edges = np.asarray(edges, dtype=float)
    if first < 0 or count < 1 or edges.size < first + count + 1:
        raise measure.MeasureError(f"{edges.size} edges: cycles {first}..{first + count} wanted")
    return measure.mean_value(t, x, edges[first], edges[first + count])


def standby_power(data, vdd, first=POWER_FIRST_EDGE, count=POWER_CYCLES):
    """Mean power from vdd over whole reference cycles (refin's rising edges) and the mean current."""
    for key in ("time", "v(refin)", "i(vdd)"):
        if key not in data:
            raise measure.MeasureError(f"the power run lacks {key}")
    t = data["time"]
    edges = measure.crossings(t, data["v(refin)"], vdd / 2, "rise")
    current = mean_over_cycles(t, -data["i(vdd)"], edges, first, count)
    if not current > 0:
        raise measure.MeasureError(f"the supply delivers {current:g} A in standby")
    return vdd * current, current


def held_leak(data, tail=1e-9):
    """The held node's leakage (A; negative: the source feeds the node, which left alone would
    fall), the mean of Vhold's current over the run's last `tail`."""
    for key in ("time", "i(vhold)"):
        if key not in data:
            raise measure.MeasureError(f"the leakage run lacks {key}")
    t = data["time"]
    if t[-1] - t[0] <= tail:
        raise measure.MeasureError("the leakage run is shorter than its read window")
    return measure.mean_value(t, data["i(vhold)"], t[-1] - tail, t[-1])


def drift(i_hold_a, c_total_f, duration_s=STANDBY_S):
    """vtune's drift (V) over duration: Vhold's current, which feeds the node, is what the node
    loses without it, so the drift is i_hold duration / (C1 + C2)."""
    if not (np.isfinite(i_hold_a) and np.isfinite(c_total_f)) or c_total_f <= 0 or duration_s <= 0:
        raise measure.MeasureError(f"drift of {i_hold_a:g} A on {c_total_f:g} F over {duration_s:g} s")
    return i_hold_a * duration_s / c_total_f


def kvco(v1, f1, v2, f2):
    """-df/dvtune (Hz/V) from two free runs; positive on this VCO, whose f falls as vtune rises."""
    if v2 == v1:
        raise measure.MeasureError("K_vco from two runs at the same vtune")
    k = -(f2 - f1) / (v2 - v1)
    if not k > 0:
        raise measure.MeasureError(f"f does not fall with vtune ({k / 1e6:g} MHz/V)")
    return k


def f_shift(drift_v, kvco_hz_per_v):
    """The VCO's frequency change (Hz) for a drift of vtune: f falls as vtune rises."""
    return -kvco_hz_per_v * drift_v


def lock_voltage(points, target=TARGET):
    """Where f crosses target, linearly between the two free runs (vtune, f) that bracket it."""
    pts = sorted(points)
    for (va, fa), (vb, fb) in zip(pts[:-1], pts[1:]):
        if (fa - target) * (fb - target) <= 0 and fa != fb:
            return va + (target - fa) * (vb - va) / (fb - fa)
    raise measure.MeasureError(f"no two runs bracket {target / 1e9:g} GHz: "
                               + ", ".join(f"{v:.3f} V {f / 1e9:.5f} GHz" for v, f in pts))


def wrap(x, period):
    return (np.asarray(x, dtype=float) + period / 2) % period - period / 2


def sampling_errors(samples, crossings, offset_s, period_s):
    """The phase error at each sampling instant: the tank's next rising zero crossing less the
    instant less the lock phase's offset, wrapped into one period (positive: the VCO lags)."""
    samples, crossings = np.asarray(samples, dtype=float), np.asarray(crossings, dtype=float)
    if samples.size == 0 or crossings.size == 0 or period_s <= 0:
        raise measure.MeasureError("no sampling instants or no tank crossings")
    index = np.searchsorted(crossings, samples)
    if np.any(index >= crossings.size):
        raise measure.MeasureError("a sampling instant has no tank crossing after it")
    return wrap(crossings[index] - samples - offset_s, period_s)


def error_at(samples, errors, t):
    """The phase error at the last sampling instant at or before t."""
    samples = np.asarray(samples, dtype=float)
    k = int(np.searchsorted(samples, t, side="right")) - 1
    if k < 0:
        raise measure.MeasureError(f"no sampling instant by {t * 1e9:g} ns")
    return float(np.asarray(errors)[k]), float(samples[k])


def settled(samples, errors, t_from, t_to):
    """The phase error's mean and peak-to-peak over the sampling instants in [t_from, t_to]: the
    loop's own lock point once it has settled, and how flat it is there."""
    samples, errors = np.asarray(samples, dtype=float), np.asarray(errors, dtype=float)
    inside = (samples >= t_from) & (samples <= t_to)
    if inside.sum() < 2:
        raise measure.MeasureError(f"fewer than two sampling instants in {t_from * 1e9:g}..{t_to * 1e9:g} ns")
    return float(errors[inside].mean()), float(np.ptp(errors[inside]))


def start_phase(theta_c, f_hz, fnom_hz, offset_s, error_s, t0_s):
    """The oscillator's phase at time zero (phi0, cycles) that puts its first rising crossing
    after the sampling instant t0 at offset + error after it: the crossing lies where the phase
    (fnom t + phi0 + (f - fnom) t, in cycles) reaches theta_c, so phi0 = theta_c - f (offset +
    error) - f t0 (mod 1)."""
    return float((theta_c - f_hz * (offset_s + error_s) - fnom_hz * t0_s - (f_hz - fnom_hz) * t0_s) % 1.0)


# ---- the model's wake ----

def wake_schedule(n_edges, pump_edges, gear_edges):
    """The logic's controls in WAKE for each run of sampling edges after en: (count, Controls)."""
    base = dict(en=1, fb=FINE, preset=0, psel=1, tsel=0, fll_en=0, act_clr=1, div_rstn=1)
    out = []
    for count, iso, gear in ((pump_edges, 1, 0), (gear_edges, 0, 1), (n_edges - pump_edges - gear_edges, 0, 0)):
        count = min(count, n_edges - sum(c for c, _ in out))
        if count > 0:
            out.append((count, dict(base, iso=iso, gear=gear)))
    return out


def model_wake(p, temp, band, v_start, error0_s, n_edges, pump_edges, gear_edges):
    """The model's phase error (transistor sign: positive when the VCO lags) at each sampling edge
    after en, from a start error at the first one and vtune and C1 at v_start."""
    lp = Loop(p, temp_c=temp, f_ref_hz=F_REF, band=band, fine=FINE, vtune_v=v_start, phase_s=-error0_s, seed=1)
    lp.v1 = lp.v2 = v_start
    pieces = [lp.step(count, Controls(cb=band, **ctl)).phase_error_s
              for count, ctl in wake_schedule(n_edges, pump_edges, gear_edges)]
    return -np.concatenate(pieces)


def worst_restart(p, temp, band, v_start, n_edges, pump_edges, gear_edges, phases=RESTART_PHASES):
    """Of `phases` restart phases (i + 0.5) / phases of a VCO period, the start error whose model
    run has the largest |phase error| at its last edge; returns it, that error and every one."""
    period = 1.0 / TARGET
    found = []
    for i in range(phases):
        e0 = float(wrap((i + 0.5) / phases * period, period))
        found.append((e0, float(model_wake(p, temp, band, v_start, e0, n_edges, pump_edges, gear_edges)[-1])))
    e0, last = max(found, key=lambda item: abs(item[1]))
    return e0, last, found


# ---- the runs ----

def ip_params(band, ps):
    return {**{f"cb{bit}v": f"{'{vdd}' if band >> bit & 1 else 0}" for bit in range(5)},
            "ps0": ps[0], "ps1": ps[1]}


def tap_select(temp):
    """The class's tap select (psel0, psel1): cold 10 at -40 C, mid 01, hot 00 at 125 C."""
    return (0, 1) if temp < 0 else (0, 0) if temp > 100 else (1, 0)


def power_part(ctx, band):
    def one(temp):
        run = ctx.run(DECK_IP, f"power_{temp:g}", temp,
                      {**ip_params(band, tap_select(temp)), "refrun": 1, "vt0": 0.6, "tstop": POWER_TSTOP,
                       "tmax": POWER_TMAX}, raw=True)
        return standby_power(run.raw, ctx.vdd)
    found = dict(zip(POWER_TEMPS, ctx.map(one, POWER_TEMPS)))
    out = {}
    for temp, (power, current) in found.items():
        tag = f"m{abs(temp):g}" if temp < 0 else f"{temp:g}"
        out[f"standby_power_{tag}c_mw"] = power * 1e3
        out[f"standby_idd_{tag}c_ua"] = current * 1e6
    out["standby_power_mw"] = max(power for power, _ in found.values()) * 1e3
    return out


def leak_part(ctx, band, points):
    """Vhold's current at each vtune point at T_SLEEP (the reference held)."""
    def one(v):
        run = ctx.run(DECK_IP, f"leak_{v:.4f}", T_SLEEP,
                      {**ip_params(band, tap_select(T_SLEEP)), "refrun": 0, "vt0": f"{v:.6f}", "tstop": LEAK_TSTOP,
                       "tmax": POWER_TMAX}, raw=True)
        return held_leak(run.raw)
    return dict(zip(points, ctx.map(one, points)))


def vco_points(ctx, band, temp, volts, tag):
    """Free runs of the transistor VCO (bench/spur_vco.sp) in the band: (vtune seen, f) each."""
    found = ctx.map(lambda v: oscillator.free_point(ctx, temp, band, FINE, v, f"{tag}_{temp:g}_{v:.4f}"), volts)
    return [(p["vtune_v"], p["f_hz"]) for p in found]


def sleep_lock(ctx, band, points):
    """The lock voltage at T_SLEEP: between the window's free runs, then secant runs until the free
    run is within 0.2 MHz of 16 f_ref."""
    pts = list(points)
    v = lock_voltage(pts)
    for step in range(4):
        (seen, f), = vco_points(ctx, band, T_SLEEP, [v], f"lock{step}")
        pts.append((seen, f))
        if abs(f - TARGET) < 0.2e6:
            return seen, pts
        near = sorted(pts[:-1], key=lambda p: abs(p[0] - seen))[0]
        v = seen + (TARGET - f) * (near[0] - seen) / (near[1] - f)
    raise measure.MeasureError(f"no lock voltage within 0.2 MHz at {T_SLEEP:g} C in band {band}")


def droop_part(ctx, band):
    """K_vco and the leakage at the window's points and the lock voltage at T_SLEEP, C1 + C2 there."""
    volts = []
    for v in WINDOW_V:
        volts += [v, round(v + DKVCO_V if v + DKVCO_V <= WINDOW_V[-1] else v - DKVCO_V, 3)]
    points = vco_points(ctx, band, T_SLEEP, volts, "kvco")
    k_at = {v: kvco(*points[2 * i], *points[2 * i + 1]) for i, v in enumerate(WINDOW_V)}
    vlock, all_points = sleep_lock(ctx, band, points)
    near = sorted(all_points, key=lambda p: abs(p[0] - vlock))[:3]
    near = sorted(near)
    k_lock = kvco(*near[0], *near[-1])
    filt = part_filter.measure(parts_at(ctx, T_SLEEP, "filter"))
    c_total = filt["c1_f"][0] + filt["c2_f"][0]
    leaks = leak_part(ctx, band, (*WINDOW_V, round(vlock, 4)))
    out, drifts = {}, {}
    for v in (*WINDOW_V, round(vlock, 4)):
        d = drift(leaks[v], c_total)
        k = k_at.get(v, k_lock)
        tag = "lock" if v not in k_at else f"{v * 100:.0f}"
        out[f"leak_{tag}_na"] = -leaks[v] * 1e9
        out[f"drift_{tag}_mv"] = d * 1e3
        out[f"kvco_{tag}_mhz_per_v"] = k / 1e6
        out[f"droop_{tag}_mhz"] = f_shift(d, k) / 1e6
        drifts[v] = (d, k)
    out["droop_mv"] = max(abs(d) for d, _ in drifts.values()) * 1e3
    out["droop_mhz"] = max(abs(f_shift(d, k)) for d, k in drifts.values()) / 1e6
    out["leak_na"] = max(abs(x) for x in leaks.values()) * 1e9
    out["filter_part_leak_na"] = filt["leak_a"][0] * 1e9   # bench blocks' filter part at 0.6 V, signed as leak_*_na
    out["c1_pf"], out["c2_pf"] = filt["c1_f"][0] * 1e12, filt["c2_f"][0] * 1e12
    out["vtune_lock_sleep_v"] = vlock
    return out, vlock, drifts[round(vlock, 4)][0]


def parts_at(ctx, temp, sub):
    """A context like ctx at one temperature, in a folder of its own."""
    cells = ctx.cell_file if ctx.cell_file is not None else list(ctx.cells.values())
    return parts.Context(ctx.corner, ctx.process, ctx.passives, ctx.vdd, ctx.header_text, cells, ctx.folder / sub,
                         temps=(temp,), jobs=ctx.jobs)


def wake_part(ctx, corner, band, vlock_sleep, drift_v):
    """The fitted oscillator and the model at T_WAKE, the restart phase, the alignment and the wake run."""
    v_start = vlock_sleep + drift_v
    # the oscillator at the wake temperature about the start (the ideal tank's h: its kicks are
    # the spur's business, a wake's 1 us sees them as a few fC a cycle)
    vt = tuple(round(v_start + dv, 4) for dv in FIT_V)
    oscillator.isf_module = lambda: None
    fit = oscillator.fit(ctx, band, FINE, T_WAKE, vtunes=vt)
    (Path(ctx.folder) / "oscillator_fit.json").write_text(json.dumps(fit, indent=1) + "\n")
    params = dict(fit["params"])
    curve = {"va": params["va"], **oscillator.fit_curve(fit["vtune_v"], fit["f_va_hz"], params["va"])}
    f_start = float(oscillator.curve(curve, v_start, curve["va"]))
    vlock_wake = float(spur.lock_voltage(curve, TARGET, fit["vtune_v"]))
    slope = (f_start - TARGET) / (v_start - vlock_wake)
    line = {"fit_fa": f_start, "fit_va": v_start, "fit_k1": slope}
    amp = float(np.interp(vlock_wake, fit["vtune_v"], fit["amp_v"]))

    # the model's parameter set at the wake temperature (every part but the VCO's, the band a line)
    at_wake = {**corner, "temp": T_WAKE}
    tree, model_cpu = loop.model_tree(at_wake, ctx.folder, band, line, amp)
    p = Params(tree, with_start=False)
    n_edges = int(round(WAKE_READ_S * F_REF))
    pump_edges = int(round(PUMP_S * F_REF))
    gear_edges = int(round(GEAR_S * F_REF))
    e_worst, model_worst, scan = worst_restart(p, T_WAKE, band, v_start, n_edges, pump_edges, gear_edges)
    ctx.log(f"wake: start {v_start:.4f} V ({f_start / 1e6 - TARGET / 1e6:+.3f} MHz off), model's worst restart "
            f"{e_worst * 1e12:+.1f} ps -> {model_worst * 1e12:+.3f} ps at 1 us")

    # the alignment run: the lock phase and the crossing's own phase in the oscillator
    deck = oscillator.va_params(params, TARGET)
    osdi = ngspice.compile_va(oscillator.OSCILLATOR, ctx.folder)
    import check
    f_slide, t_slide = spur.slid(TARGET)
    vlk = f"{vlock_wake:.6f}"
    _, align = oscillator.run_va(ctx, osdi, DECK_WAKE, "wake_align", T_WAKE,
                                 {**deck, "vstart": vlk, "isov": ctx.vdd, "fref": f"{f_slide:.9g}",
                                  "tref": f"{TREF:g}", "ten": "0.5n", "tmax": f"{ALIGN_TMAX_PS:g}p",
                                  "tstop": f"{TREF + (check.SLIDE_CYCLES - 1) * t_slide + check.HOLD_S + 0.3e-9:.4e}"})
    d_sample, p0, offset, period, held_amp, _ = spur.lock_offset(align, ctx.vdd, TREF)
    osc = measure.crossings(align["time"], align["v(tankp)"] - align["v(tankn)"], 0.0, "rise")
    osc = osc[osc > TREF]
    theta = (TARGET * osc + np.interp(osc, align["time"], align["v(nosc#dphi)"])) % 1.0
    theta_c = float(np.angle(np.mean(np.exp(2j * np.pi * theta))) / (2 * np.pi)) % 1.0

    # the wake run, started at the model's worst restart phase
    t0 = TREF + math.ceil((T_EN - TREF) * F_REF) / F_REF + d_sample
    phi0 = start_phase(theta_c, f_start, TARGET, offset, e_worst, t0)
    tstop = T_EN + WAKE_READ_S + 2.0 / TARGET
    values, data = oscillator.run_va(ctx, osdi, DECK_WAKE, "wake", T_WAKE,
                                     {**deck, "fit_phi0": f"{phi0:.9f}", "vstart": f"{v_start:.6f}", "isov": 0,
                                      "tref": f"{TREF:g}", "ten": f"{T_EN:g}", "tpump": f"{PUMP_S:g}",
                                      "tgear": f"{GEAR_S:g}", "tmax": f"{WAKE_TMAX_PS:g}p", "tstop": f"{tstop:.6e}"},
                                     minutes=120)
    t = data["time"]
    samples = measure.crossings(t, data["v(ref)"], ctx.vdd / 2, "fall")
    samples = samples[samples > T_EN][:n_edges]
    if samples.size < n_edges:
        raise measure.MeasureError(f"wake run: {samples.size} sampling instants after en, {n_edges} wanted")
    crossings = measure.crossings(t, data["v(tankp)"] - data["v(tankn)"], 0.0, "rise")
    errors = sampling_errors(samples, crossings, offset, period)
    e_tr, t_read = error_at(samples, errors, T_EN + WAKE_READ_S)
    e_settled, e_flat = settled(samples, errors, T_EN + SETTLED_FROM_S, T_EN + WAKE_READ_S)
    start_v = (float(np.interp(samples[0], t, data["v(xlf.xc1)"])), float(np.interp(samples[0], t, data["v(vtune)"])))
    modelled = model_wake(p, T_WAKE, band, start_v[1], float(errors[0]), n_edges, pump_edges, gear_edges)
    np.savetxt(Path(ctx.folder) / "wake_error.csv",
               np.column_stack([samples - T_EN, errors, np.interp(samples, t, data["v(vtune)"]), modelled]),
               delimiter=",", comments="", header="t_after_en_s,phase_error_s,vtune_v,model_phase_error_s")
    return {
        "wake_error_tr_ps": abs(e_tr) * 1e12,
        "wake_error_model_ps": abs(float(modelled[-1])) * 1e12,
        "wake_error_tr_signed_ps": e_tr * 1e12,
        "wake_tr_settled_ps": e_settled * 1e12,
        "wake_tr_settled_pp_ps": e_flat * 1e12,
        "wake_error_model_signed_ps": float(modelled[-1]) * 1e12,
        "wake_read_after_en_ns": (t_read - T_EN) * 1e9,
        "wake_start_error_ps": float(errors[0]) * 1e12,
        "wake_start_chosen_ps": e_worst * 1e12,
        "wake_model_worst_ps": abs(model_worst) * 1e12,
        "wake_model_least_ps": min(abs(x) for _, x in scan) * 1e12,
        "wake_peak_tr_ps": float(np.max(np.abs(errors))) * 1e12,
        "wake_sleep_c": T_SLEEP, "wake_wake_c": T_WAKE,
        "wake_vstart_v": v_start, "wake_vlock_v": vlock_wake,
        "wake_df_start_mhz": (f_start - TARGET) / 1e6,
        "wake_kvco_mhz_per_v": slope / 1e6,
        "wake_vtune_end_v": float(np.interp(t_read, t, data["v(vtune)"])),
        "wake_c1_first_v": start_v[0],
        "wake_lock_phase_rad": p0, "wake_sample_delay_ps": d_sample * 1e12,
        "va_f_err_pct": fit["va_f_err_pct"], "va_kvco_err_pct": fit["va_kvco_err_pct"],
        "wake_points": int(t.size), "model_parts_cpu_s": model_cpu,
    }


def run(ctx, corner, names):
    started = time.time()
    cpu0 = loop.children_cpu()
    figures = {}

    # the band in use where the loop sleeps
    band, f_mid, seen = oscillator.band_in_use(ctx, T_SLEEP)
    for code, f in seen:
        ctx.log(f"band: cb={code:2d} f = {f / 1e9:.5f} GHz at 0.6 V, fine 7, {T_SLEEP:g} C")
    figures["band"] = band

    if "power" in names:
        cpu = loop.children_cpu()
        figures.update(power_part(ctx, band))
        figures["power_cpu_s"] = loop.children_cpu() - cpu
        loop.show({k: v for k, v in figures.items() if k.startswith("standby")})
    vlock = drift_lock = None
    if "droop" in names or "wake" in names:
        cpu = loop.children_cpu()
        found, vlock, drift_lock = droop_part(ctx, band)
        figures.update(found)
        figures["droop_cpu_s"] = loop.children_cpu() - cpu
        loop.show(found)
    if "wake" in names:
        cpu = loop.children_cpu()
        figures.update(wake_part(ctx, corner, band, vlock, drift_lock))
        figures["wake_cpu_s"] = loop.children_cpu() - cpu
    figures["cpu_s"] = loop.children_cpu() - cpu0
    figures["wall_s"] = time.time() - started
    loop.show(figures)
    return figures


def main():
    parser = argparse.ArgumentParser(description="bench standby, by hand")
    parser.add_argument("--corner", required=True, choices=sorted(corners.CORNERS))
    parser.add_argument("--out", required=True)
    parser.add_argument("--parts", default=",".join(PARTS), help="a subset of power,droop,wake")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once (one core each)")
    parser.add_argument("--schematic", action="store_true",
                        help="the drawn cells' schematics (no wire loads) in place of their extraction")
    args = parser.parse_args()
    names = args.parts.split(",")
    unknown = set(names) - set(PARTS)
    if unknown:
        parser.error(f"unknown parts {sorted(unknown)}")
    process, passives, vdd, temp = corners.CORNERS[args.corner]
    cells = corners.cell_files(blocks.BLOCKS, args.schematic)
    ctx = parts.Context(args.corner, process, passives, vdd, corners.corner_header(args.corner), cells,
                        Path(args.out).resolve(), temps=(temp,), jobs=args.jobs)
    corner = {"name": args.corner, "process": process, "passives": passives, "vdd": vdd, "temp": temp,
              "header_text": ctx.header_text, "cells": cells}
    try:
        run(ctx, corner, names)
    except (ngspice.SimulationError, measure.MeasureError, ParamsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
