#!/usr/bin/env python3
"""Bench `spur`: the reference spur in lock, around the Verilog-A oscillator fitted at the corner.

Run by signoff as a command bench (it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR), or by hand:

    python3 bench/spur.py --corner tt --out build/runs/spur_tt [--transistors]

Method, at the corner's process, supply and temperature (runs side by side, at most JOBS):
 1. the band in use (the one whose f at vtune 0.6 V and fine code 7 is nearest 4.0 GHz) and the
    oscillator's fit over the window on the transistor VCO (bench/parts/oscillator.py);
 2. the lock voltage, where the fitted oscillator's points give 16 x f_ref; K_vco there from the
    transistors' points;
 3. an alignment run of bench/spur.sp (bias, ref_buf, sspd, loop_filter and the fitted
    oscillator, loaded by vco_buf, cml_div2 and cml2cmos as in the PLL) with the pump side open
    and the reference slid through the tank's period: the lock phase, where the detector's held
    voltage rises through zero (bench/check.py's fit), and the sampling delay, which place the
    oscillator's start phase on the lock point;
 4. a run of RUN_CYCLES reference cycles from the lock point (vtune and C1's node at the lock
    voltage), the loop closed; with --held (by hand) beside it the same run with the
    oscillator's control held at the lock voltage (the sampler's kickback alone, through h);
 5. over the last READ_CYCLES cycles, the run's phase (the oscillator's own phase state,
    2 pi dphi) on a 1 ps grid is fitted by least squares to a cubic trend (the settling) and
    tones at k f_ref, k = 1..HARMONICS; a tone of phase amplitude A gives sidebands of
    J1(A)/J0(A) (about A/2): spur_dbc is the largest over k of the closed loop's, spur_kick_dbc
    the held run's; vtune's tones V_k give spur_ripple_dbc = max 20 log10(K_vco V_k / (2 k f_ref)).
With --transistors (by hand) the same closed run has the transistor VCO and its coil in the
oscillator's place (bench/spur_check.sp), placed by its own alignment run; its phase is read
from the tank's zero crossings (both edges), as spur_crossings_dbc is on the fitted run.

Prints spur_dbc, spur_k1_dbc .. spur_k4_dbc, spur_crossings_dbc, spur_ripple_dbc,
vtune_ripple_mv (peak to peak over the read cycles, the trend removed), the fit's va_f_err_pct and
va_kvco_err_pct, and band, vtune_lock_v, kvco_mhz_per_v, amplitude_v, rp_ohm, ct_ff, h0, h1c, h1s
(rad/C), h_ideal (1: the ideal tank's h), the lock phase, fit_cpu_s, spur_cpu_s, cpu_s and wall_s;
with --held also spur_kick_dbc, with --transistors also spur_tr_dbc, spur_tr_ripple_dbc and
vtune_ripple_tr_mv. Exits non-zero when a simulation or a measurement fails.
"""

import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np
from scipy.special import j0, j1

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from haglo import measure, ngspice  # noqa: E402
import check  # noqa: E402
import loop  # noqa: E402
import parts  # noqa: E402
from parts import oscillator  # noqa: E402

F_REF = loop.F_REF
N = loop.N
DECK = "bench/spur.sp"
DECK_TR = "bench/spur_check.sp"
RUN_CYCLES = 28         # reference cycles from the lock point: 12 settle from the start, 16 are read
                        # (at tt against 40: spur_dbc -76.00 against -75.90 dBc, vtune ripple 1.178 mV alike)
READ_CYCLES = 16        # the last of them, read
HARMONICS = 4           # f_ref and its harmonics up to 4 f_ref
TREND_DEGREE = 3
GRID_S = 1e-12
TMAX_PS = 5.0           # 50 steps a VCO cycle, near the sampling edge too
TREF_VA = 2e-9          # the fitted oscillator runs at once; the transistor VCO settles first
TREF_TR = 6e-9
JOBS = 3


def tones(t, x, f0, start, stop, harmonics=HARMONICS, degree=TREND_DEGREE, grid=GRID_S):
    """Amplitudes of x's tones at k f0 (k = 1..harmonics) over [start, stop], by least squares
    with a polynomial trend of the given degree; x on the simulator's points (or on any points:
    grid None fits at the points themselves). Returns the amplitudes and x less its trend."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 2:
        raise measure.MeasureError("a tone fit needs time and a signal of the same length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))) or np.any(np.diff(t) <= 0):
        raise measure.MeasureError("a tone fit's signal is not finite or its time does not increase")
    if grid is None:   # samples at events (crossings): the window ends at the first and last
        start, stop = max(start, t[0]), min(stop, t[-1])
    if start < t[0] or stop > t[-1] or stop - start < 2.0 / f0:
        raise measure.MeasureError(f"the tone window {start * 1e9:.2f}..{stop * 1e9:.2f} ns lies outside the run "
                                   f"or holds fewer than two cycles of {f0 / 1e6:g} MHz")
    if grid is None:
        keep = (t >= start) & (t <= stop)
        tg, xg = t[keep], x[keep]
    else:
        tg = np.arange(start, stop, grid)
        xg = np.interp(tg, t, x)
    if tg.size < 2 * harmonics + degree + 2:
        raise measure.MeasureError(f"{tg.size} points for a fit of {2 * harmonics + degree + 1} terms")
    u = 2 * (tg - start) / (stop - start) - 1
    trend = np.stack([u ** d for d in range(degree + 1)], axis=1)
    waves = [f(2 * np.pi * k * f0 * tg) for k in range(1, harmonics + 1) for f in (np.cos, np.sin)]
    a = np.concatenate([trend, np.stack(waves, axis=1)], axis=1)
    coef, *_ = np.linalg.lstsq(a, xg, rcond=None)
    c = coef[degree + 1:].reshape(harmonics, 2)
    return np.hypot(c[:, 0], c[:, 1]), xg - trend @ coef[:degree + 1]


def pm_dbc(amplitude):
    """A sinusoidal phase modulation's first sideband against the carrier, J1(A)/J0(A) in dB."""
    a = float(amplitude)
    if not np.isfinite(a) or a <= 0 or a >= 2.4:
        raise measure.MeasureError(f"a phase tone of {a:g} rad can't be read as a sideband")
    return 20 * math.log10(j1(a) / j0(a))


def fm_dbc(kvco, v_amp, k, f_ref=F_REF):
    """A tone of v_amp volts at k f_ref on vtune through K_vco, as FM: 20 log10(K V / (2 k f_ref))."""
    beta = abs(kvco) * v_amp / (k * f_ref)
    if not np.isfinite(beta) or beta <= 0:
        raise measure.MeasureError(f"vtune's tone {v_amp:g} V at K_vco {kvco:g} Hz/V gives no sideband")
    return 20 * math.log10(beta / 2)


def worst(figures):
    """The largest of named figures: (name, value); raises on none or one that is not finite."""
    if not figures or not all(np.isfinite(v) for v in figures.values()):
        raise measure.MeasureError("no figures, or one not finite, to pick the worst of")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def crossing_phase(t, vd, fnom):
    """The tank's phase (rad, less 2 pi fnom t) at its zero crossings, both edges: crossing n of
    the merged rising and falling ones lies at half cycle n."""
    rise = measure.crossings(t, vd, 0.0, "rise")
    fall = measure.crossings(t, vd, 0.0, "fall")
    if rise.size < 4 or fall.size < 4:
        raise measure.MeasureError("fewer than four tank cycles")
    edges = np.sort(np.concatenate([rise, fall]))
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("the tank's crossings do not alternate")
    half = np.arange(edges.size) * 0.5 + (0.0 if rise[0] <= fall[0] else 0.5)
    return edges, 2 * np.pi * (half - fnom * edges)


def phase_tones(t, phase, start, stop, grid=GRID_S):
    amps, _ = tones(t, phase, F_REF, start, stop, grid=grid)
    return amps


def spur_figures(amps, prefix="spur"):
    out = {f"{prefix}_k{k + 1}_dbc": pm_dbc(a) for k, a in enumerate(amps)}
    _, value = worst(out)
    return value, out


def ripple_figures(t, vtune, kvco, start, stop):
    """vtune's tones through K_vco as FM, the largest; and vtune's peak to peak less its trend."""
    amps, rest = tones(t, vtune, F_REF, start, stop)
    each = {f"ripple_k{k + 1}_dbc": fm_dbc(kvco, a, k + 1) for k, a in enumerate(amps)}
    _, value = worst(each)
    return value, float(np.ptp(rest)), each


def lock_voltage(params, target, window):
    """Where the fitted curve gives target, by bisection over the window (f falls with vtune)."""
    lo, hi = float(min(window)), float(max(window))
    f_lo, f_hi = (oscillator.curve(params, x, params["va"]) for x in (lo, hi))
    if not f_hi < target < f_lo:
        raise measure.MeasureError(f"the band's fitted curve ({f_hi / 1e9:.4f}..{f_lo / 1e9:.4f} GHz) does not hold "
                                   f"{target / 1e9:.4f} GHz in {lo:g}..{hi:g} V")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if oscillator.curve(params, mid, params["va"]) > target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def at_voltage(v, x, where):
    """x (given at points v) linearly at where, inside the points' span."""
    v, x = np.asarray(v, dtype=float), np.asarray(x, dtype=float)
    if where < v[0] or where > v[-1]:
        raise measure.MeasureError(f"{where:g} V lies outside the points {v[0]:g}..{v[-1]:g} V")
    return float(np.interp(where, v, x))


def held_adapter(data):
    """bench/check.py reads the whole deck's names: the spur deck's under those names."""
    return {"time": data["time"], "v(xhaglo.ref)": data["v(ref)"], "v(xhaglo.pulse)": data["v(pulse)"],
            "v(xhaglo.xsspd.hp)": data["v(xsspd.hp)"], "v(xhaglo.xsspd.hn)": data["v(xsspd.hn)"]}


def lock_offset(data, vdd, tref):
    """From an alignment run with the reference slid (check.SLIDE_CYCLES cycles through the tank's
    period): the refin-to-sampling delay, the lock phase p0 and the time from the sampling
    instant to the tank's rising zero crossing there (-p0 / 2 pi of its period)."""
    t = data["time"]
    refin = measure.crossings(t, data["v(refin)"], vdd / 2, "rise")
    sample = measure.crossings(t, data["v(ref)"], vdd / 2, "fall")
    d_sample = loop.edge_delay(refin[refin > tref - 0.1e-9], sample)
    vd = data["v(tankp)"] - data["v(tankn)"]
    osc = measure.crossings(t, vd, 0.0, "rise")
    edges, held = check.held_per_cycle(held_adapter(data), vdd, check.HOLD_S, after=tref)
    p0, amp, rms = check.find_lock_phase(edges[:check.SLIDE_CYCLES], held[:check.SLIDE_CYCLES], osc)
    period = float(np.median(np.diff(osc[osc > tref])))
    return d_sample, p0, -p0 / (2 * np.pi) * period, period, amp, rms


def slid(target):
    f_slide = target / (N + 1.0 / check.SLIDE_CYCLES)
    return f_slide, 1.0 / f_slide


def run(folder, header, netlist, vdd, corner, transistors=False, held=False):
    started = time.time()
    cpu0 = loop.children_cpu()
    temp = corner["temp"]
    target = N * F_REF
    ctx = parts.Context(corner["name"], corner["process"], corner["passives"], vdd, corner["header_text"],
                        corner["cells"], Path(folder), temps=(temp,), jobs=JOBS)

    # 1. the band and the fit
    band, f_mid, seen = oscillator.band_in_use(ctx, temp)
    for code, f in seen:
        print(f"* band: cb={code:2d} f = {f / 1e9:.5f} GHz at 0.6 V, fine 7", flush=True)
    fit = oscillator.fit(ctx, band, oscillator.FINE, temp)
    fit_cpu = loop.children_cpu() - cpu0
    (Path(folder) / "oscillator_fit.json").write_text(json.dumps(fit, indent=1) + "\n")
    params = dict(fit["params"])
    vt = fit["vtune_v"]

    # 2. the lock voltage (the fitted oscillator's own points, which hold the loads' pull through
    # h), K_vco of the transistors and the amplitude there
    vlock = lock_voltage({"va": params["va"], **oscillator.fit_curve(vt, fit["f_va_hz"], params["va"])}, target, vt)
    kvco = at_voltage(vt[1:-1], fit["kvco_hz_per_v"], vlock)
    amp_lock = at_voltage(vt, fit["amp_v"], vlock)
    amp_mid = fit["amplitude_v"]
    params["amp"] *= amp_lock / amp_mid
    if fit["h_source"].startswith("ideal"):
        params.update(oscillator.h_ideal(params["ct"], amp_lock))
    deck = oscillator.va_params(params, target)
    osdi = ngspice.compile_va(oscillator.OSCILLATOR, ctx.folder)
    print(f"* lock voltage {vlock:.5f} V, K_vco {kvco / 1e6:.2f} MHz/V, amplitude {amp_lock:.4f} V", flush=True)

    # 3. the alignment run: the lock phase, and the start phase that puts the oscillator on it
    f_slide, t_slide = slid(target)
    common = {**deck, "vlock": f"{vlock:.6f}", "tmax": f"{TMAX_PS:g}p"}
    _, align = oscillator.run_va(ctx, osdi, DECK, "spur_align", temp,
                                 {**common, "isov": vdd, "fref": f"{f_slide:.9g}", "tref": f"{TREF_VA:g}",
                                  "tstop": f"{TREF_VA + (check.SLIDE_CYCLES - 1) * t_slide + check.HOLD_S + 0.3e-9:.4e}"})
    d_sample, p0, offset, period, held_amp, held_rms = lock_offset(align, vdd, TREF_VA)
    osc = measure.crossings(align["time"], align["v(tankp)"] - align["v(tankn)"], 0.0, "rise")
    want = TREF_VA + d_sample + offset
    nearest = osc[np.argmin(np.abs(osc - want))]
    phi0 = float(loop.wrap((nearest - want) * target, 1.0))
    print(f"* lock phase {p0:.4f} rad, sampling delay {d_sample * 1e12:.1f} ps, start phase {phi0:.4f} cycles",
          flush=True)

    # 4. the lock run (by hand with --held, the held run beside it)
    tstop = TREF_VA + RUN_CYCLES / F_REF
    lock_params = {**common, "fit_phi0": f"{phi0:.9g}", "isov": 0, "tref": f"{TREF_VA:g}", "tstop": f"{tstop:.4e}"}
    cases = [("spur_lock", {**lock_params, "hold": 0})] + ([("spur_held", {**lock_params, "hold": 1})] if held else [])
    runs = dict(zip([name for name, _ in cases],
                    ctx.map(lambda case: oscillator.run_va(ctx, osdi, DECK, case[0], temp, case[1])[1], cases)))
    data = runs["spur_lock"]

    # 5. the figures over the last READ_CYCLES
    stop = min(got["time"][-1] for got in runs.values())
    start = stop - READ_CYCLES / F_REF
    for name, got in runs.items():
        if "v(nosc#dphi)" not in got:
            raise measure.MeasureError(f"{name}: the oscillator's phase state was not saved")
    t = data["time"]
    spur, each = spur_figures(phase_tones(t, 2 * np.pi * data["v(nosc#dphi)"], start, stop))
    edges, cphase = crossing_phase(t, data["v(tankp)"] - data["v(tankn)"], target)
    spur_x, _ = spur_figures(tones(edges, cphase, F_REF, start, stop, grid=None)[0], "spur_crossings")
    ripple, ripple_pp, ripple_each = ripple_figures(t, data["v(vtune)"], kvco, start, stop)
    figures = {
        "spur_dbc": spur, **each, "spur_crossings_dbc": spur_x, "spur_ripple_dbc": ripple, **ripple_each,
        "vtune_ripple_mv": ripple_pp * 1e3,
        "va_f_err_pct": fit["va_f_err_pct"], "va_kvco_err_pct": fit["va_kvco_err_pct"],
        "band": band, "vtune_lock_v": vlock, "vtune_end_v": measure.mean_value(t, data["v(vtune)"], stop - 1 / F_REF, stop),
        "kvco_mhz_per_v": kvco / 1e6, "amplitude_v": amp_lock, "rp_ohm": params["rs"], "ct_ff": params["ct"] * 1e15,
        "h0": params["h0"], "h1c": params["h1c"], "h1s": params["h1s"], "h_ideal": int(fit["h_source"].startswith("ideal")),
        "lock_phase_rad": p0, "sample_delay_ps": d_sample * 1e12, "held_amplitude_mv": held_amp * 1e3,
        "run_cycles": RUN_CYCLES, "read_cycles": READ_CYCLES, "tmax_ps": TMAX_PS,
        "lock_points": int(t.size),
    }
    if held:
        figures["spur_kick_dbc"], _ = spur_figures(
            phase_tones(runs["spur_held"]["time"], 2 * np.pi * runs["spur_held"]["v(nosc#dphi)"], start, stop),
            "spur_kick")
    figures["fit_cpu_s"] = fit_cpu
    figures["spur_cpu_s"] = loop.children_cpu() - cpu0 - fit_cpu
    if transistors:
        before = loop.children_cpu()
        figures.update(transistor_check(ctx, folder, vdd, temp, band, fit, target))
        figures["tr_cpu_s"] = loop.children_cpu() - before
    figures["cpu_s"] = loop.children_cpu() - cpu0
    figures["wall_s"] = time.time() - started
    print(f"* h: {fit['h_source']}", flush=True)
    loop.show(figures)
    return figures


def transistor_check(ctx, folder, vdd, temp, band, fit, target):
    """The same closed run with the transistor VCO and its coil (bench/spur_check.sp), from its
    own lock voltage (the transistors' points at 16 x f_ref) and lock phase."""
    vt, f_tr = np.array(fit["vtune_v"]), np.array(fit["f_hz"])
    if not np.all(np.diff(f_tr) < 0) or not f_tr[-1] < target < f_tr[0]:
        raise measure.MeasureError("the transistors' points do not fall through 16 x f_ref over the window")
    vlock = float(np.interp(target, f_tr[::-1], vt[::-1]))
    kvco = at_voltage(vt[1:-1], fit["kvco_hz_per_v"], vlock)
    base = {"vlock": f"{vlock:.6f}", "tmax": f"{TMAX_PS:g}p", "fine": oscillator.FINE, **oscillator.codes(band)}
    f_slide, t_slide = slid(target)
    align = ctx.run(DECK_TR, "spur_tr_align", temp,
                    {**base, "isov": vdd, "fref": f"{f_slide:.9g}", "tref": f"{TREF_TR:g}",
                     "tstop": f"{TREF_TR + (check.SLIDE_CYCLES - 1) * t_slide + check.HOLD_S + 0.3e-9:.4e}"},
                    raw=True, minutes=30).raw
    d_sample, p0, offset, period, _, _ = lock_offset(align, vdd, TREF_TR)
    osc = measure.crossings(align["time"], align["v(tankp)"] - align["v(tankn)"], 0.0, "rise")
    want = TREF_TR + d_sample + offset
    tref = float(osc[np.argmin(np.abs(osc - want))] - d_sample - offset)
    tstop = tref + RUN_CYCLES / F_REF
    data = ctx.run(DECK_TR, "spur_tr_lock", temp, {**base, "isov": 0, "tref": f"{tref:.6e}", "tstop": f"{tstop:.4e}"},
                   raw=True, minutes=60).raw
    t = data["time"]
    stop = t[-1]
    start = stop - READ_CYCLES / F_REF
    edges, cphase = crossing_phase(t, data["v(tankp)"] - data["v(tankn)"], target)
    spur, each = spur_figures(tones(edges, cphase, F_REF, start, stop, grid=None)[0], "spur_tr")
    ripple, ripple_pp, _ = ripple_figures(t, data["v(vtune)"], kvco, start, stop)
    return {"spur_tr_dbc": spur, **each, "spur_tr_ripple_dbc": ripple, "vtune_ripple_tr_mv": ripple_pp * 1e3,
            "vtune_lock_tr_v": vlock, "kvco_tr_mhz_per_v": kvco / 1e6, "lock_phase_tr_rad": p0,
            "vtune_end_tr_v": measure.mean_value(t, data["v(vtune)"], stop - 1 / F_REF, stop),
            "tr_points": int(t.size)}


SPUR_CELLS = ("bias", "coil", "vco", "vco_buf", "cml_div2", "cml2cmos", "ref_buf", "sspd", "loop_filter")


def main():
    parser = argparse.ArgumentParser(description="the reference spur in lock")
    parser.add_argument("--corner", help="by hand: the corner")
    parser.add_argument("--out", help="by hand: the run folder")
    parser.add_argument("--held", action="store_true",
                        help="by hand: also the run with the oscillator's control held (the kickback path alone)")
    parser.add_argument("--transistors", action="store_true",
                        help="by hand: also the closed run with the transistor VCO in the fitted one's place")
    args = parser.parse_args()
    folder, header, netlist, vdd, corner = loop.setting(parser, args)
    try:
        run(folder, header, netlist, vdd, corner, args.transistors, args.held)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
