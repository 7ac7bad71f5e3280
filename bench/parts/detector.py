"""Detector figures of bench `blocks`: the sub-sampling detector's mean pump current against the
VCO's phase at the sampling instant, in each gear, its gain and offset at the lock phase, its
output conductance, the share of one cycle's charge that has reached the filter against time,
and the charge that the gear's release puts into the filter.

    bench/blocks_sspd.sp   ref_buf and sspd on the real bias; an ideal 4 GHz tank sine through
                           the tank's impedance; held at a fixed phase, then the sampling phase
                           stepped by dstep, then the tank slid fslip above 16 x f_ref so that
                           the sampled phase runs through a whole period in eight cycles; with
                           kick = 1, out into the loop filter and gear falling at trel

Each reference cycle, from one sampling (ref falling) edge to the next, gives its mean current
into out, its held voltage (v(hp) - v(hn) while pulse is high) and the tank's phase at its edge.
The lock phase is where the held voltage crosses zero with the slope that locks (rising); phases
are counted from it. Gear 1 runs first, at a phase from the design; its slide finds the lock
phase, at which gear 0 then holds, so that the offset is read where the loop locks.

The mirrors hand part of a cycle's charge to the next cycles; the phase step gives those shares
(h_j), and the slide's per-cycle charges are freed of them (q_k = sum_j h_j Q_(k-j)) before the
characteristic is fitted by three harmonics. The slide's fit still misses the static current at
the lock phase (by 0.085 rad in gear 1 at tt, 27 C), so each gear's fit is moved in phase until
it passes through the static current measured there: gear 0's offset from the phase step, gear
1's from the hold before the release below.

The release run holds the tank at the lock phase in gear 1 with out into the loop filter and
lets gear fall as bench loop does (RELEASE_S after refin's edge, through 1 kohm in 1 ns): the x9
output devices, their gear switches opened, go on conducting from their source nodes, and the
charge beyond gear 0's static current reaches the filter within some ns. It gives the release's
charge, its share against time from the release, and the release's delay after the sampling
edge. Two short holds at the lock phase with out at VLO, one a gear, give with the static
currents at VOUT the output conductance of each gear (the mean current's change with vtune).
"""

import json
import os
from pathlib import Path

import numpy as np

from haglo.measure import MeasureError, crossings, mean_value

F_REF = 250e6
F_VCO = 16 * F_REF
DECK = "bench/blocks_sspd.sp"
LOCK_PHASE_RAD = 0.51             # lock phase at the sampling edge at tt, 27 C (a first guess only)
SAMPLE_EDGE_S = 1.192e-9          # the sampling edge of the deck's first cycle at tt, 27 C
DSTEP_S = 10e-12                  # the phase step: 0.25 rad at 4 GHz
SLIP_HZ = 31.25e6                 # 45 degrees a reference cycle
GEAR0 = {"tstep": "16.5n", "tslide": "28.9n", "tstop": "61.5n"}
GEAR1 = {"tstep": "1", "tslide": "8.5n", "tstop": "41.5n"}
VOUT, VLO = 0.6, 0.45             # out in the runs above, and in a hold of each gear at the lock phase
LOW = [{"tstep": "1", "tslide": "1", "tstop": "17.3n"},                  # time steps as gear 0's run
       {"tstep": "1", "tslide": "1", "tstop": "17.3n", "tmax": "25p"}]   # and as the release's
RELEASE_S = 1.8e-9                # gear falls this long after refin's rising edge (bench loop at tt)
HOLD_CYCLES = 4                   # in gear 1 before it: two to settle, two for the static current
RELEASE_T = np.arange(0.0, 20.01e-9, 0.25e-9)
RELEASE_SHAPE_C = 2e-15  # below this the release's share in time is not resolved
KICK = {"kick": 1, "tstep": "1", "tslide": "1", "tgf": "1n", "tmax": "25p",
        "trel": f"{1e-9 + HOLD_CYCLES / F_REF + RELEASE_S:.4e}",
        "tstop": f"{1e-9 + HOLD_CYCLES / F_REF + RELEASE_S + RELEASE_T[-1]:.4e}"}
HARMONICS = 3
GRID = np.linspace(-np.pi, np.pi, 73)
RESPONSE_T = np.arange(0.0, 11.51e-9, 0.25e-9)


def tank_phase(t, th0, tslide):
    """The tank's phase at time t: 2 pi f t + th0, plus the slide after tslide."""
    t = np.asarray(t, dtype=float)
    return 2 * np.pi * F_VCO * t + th0 + np.where(t > tslide, 2 * np.pi * SLIP_HZ * (t - tslide), 0.0)


def cycles(raw, vdd, th0, tslide):
    """Per reference cycle: sampling edge, mean current into out, held voltage, tank phase."""
    t, i = raw["time"], raw["i(vam)"]
    held, pulse = raw["v(xs.hp)"] - raw["v(xs.hn)"], raw["v(pulse)"] / vdd
    edges = crossings(t, raw["v(ref)"], vdd / 2, "fall")
    if edges.size < 6:
        raise MeasureError(f"only {edges.size} sampling edges")
    rows = []
    for a, b in zip(edges[:-1], edges[1:]):
        m = (t >= a) & (t <= b)
        weight = np.trapezoid(pulse[m], t[m])
        if weight <= 0:
            raise MeasureError(f"no pump pulse in the cycle at {a * 1e9:.2f} ns")
        rows.append((a, np.trapezoid(i[m], t[m]) / (b - a), np.trapezoid(held[m] * pulse[m], t[m]) / weight))
    rows = np.array(rows)
    return rows[:, 0], rows[:, 1], rows[:, 2], tank_phase(rows[:, 0], th0, tslide)


def lock_phase(phase, held):
    """Fit held = A sin(phase - p0) + c; p0 is the lock phase (held rising through zero)."""
    m = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    a, b, _ = np.linalg.lstsq(m, held, rcond=None)[0]
    return float(np.arctan2(-b, a)), float(np.hypot(a, b))


def step_response(raw, edges, current, tstep, tslide):
    """Static current before the step, the current step, and the cumulative share of one cycle's
    charge against time from the first shifted sampling edge: c(t) = S(t) - S(t - T), where S is
    the step's extra charge over one cycle's extra charge."""
    t, i = raw["time"], raw["i(vam)"]
    period = 1 / F_REF
    before = current[(edges > tstep - 1.2 * period) & (edges < tstep)]
    after = current[(edges > tslide - 2.2 * period) & (edges < tslide - period / 8)]
    if before.size < 1 or after.size < 1:
        raise MeasureError("too few cycles around the phase step")
    first = edges[edges > tstep][0]
    m = (t >= first) & (t <= tslide)
    tt = t[m] - first
    extra = np.concatenate([[0.0], np.cumsum(0.5 * (i[m][1:] + i[m][:-1]) * np.diff(t[m]))]) - before.mean() * tt
    step = after.mean() - before.mean()
    if abs(step) < 1e-9:
        raise MeasureError(f"the phase step moved the current by only {step * 1e9:.3f} nA")
    share = (np.interp(RESPONSE_T, tt, extra) - np.interp(RESPONSE_T - period, tt, extra, left=0.0)) / (step * period)
    return before.mean(), step, share


def cycle_shares(share):
    """h_j: the share of a cycle's charge delivered in its own cycle and the two after it."""
    period = 1 / F_REF
    c = np.interp([period, 2 * period, 3 * period], RESPONSE_T, share)
    h = np.array([c[0], c[1] - c[0], c[2] - c[1]])
    if h[0] <= 0.3:
        raise MeasureError(f"the first cycle delivers only {h[0]:.2f} of its charge")
    return h / h.sum()


def free_of_spill(q, h, before):
    """Q_k from the measured q_k = sum_j h_j Q_(k-j), with the cycles before at the level before."""
    out = [before, before]
    for value in q:
        out.append((value - h[1] * out[-1] - h[2] * out[-2]) / h[0])
    return np.array(out[2:])


def harmonic_fit(x, y):
    """Least-squares y = c0 + sum_k (a_k sin kx + b_k cos kx), k = 1..HARMONICS."""
    cols = [np.ones_like(x)]
    for k in range(1, HARMONICS + 1):
        cols += [np.sin(k * x), np.cos(k * x)]
    if x.size < len(cols) + 1:
        raise MeasureError(f"{x.size} cycles for a fit of {len(cols)} terms")
    return np.linalg.lstsq(np.column_stack(cols), y, rcond=None)[0]


def evaluate(c, x):
    return c[0] + sum(c[2 * k - 1] * np.sin(k * x) + c[2 * k] * np.cos(k * x) for k in range(1, HARMONICS + 1))


def slope_at_zero(c):
    return sum(k * c[2 * k - 1] for k in range(1, HARMONICS + 1))


def slope_at(c, x):
    return sum(k * (c[2 * k - 1] * np.cos(k * x) - c[2 * k] * np.sin(k * x)) for k in range(1, HARMONICS + 1))


def slide(edges, current, held, phase, tslide, h, before, p0):
    """The characteristic over one period, from the slide's cycles, as a harmonic fit."""
    m = edges > tslide + 0.05e-9
    if np.count_nonzero(m) < 8:
        raise MeasureError(f"only {np.count_nonzero(m)} cycles in the slide")
    q = free_of_spill(current[m], h, before)
    x = np.angle(np.exp(1j * (phase[m] - p0)))
    return harmonic_fit(x, q)


def anchored(c, value):
    """The phase shift d that moves the fit to pass through value at phase 0 (i(x) = fit(x - d)),
    by Newton steps from 0."""
    d = 0.0
    for _ in range(20):
        miss = evaluate(c, -d) - value
        d += miss / slope_at(c, -d)
        if abs(miss) < 1e-12:
            break
    if abs(d) > 0.5 or abs(evaluate(c, -d) - value) > 1e-10:
        raise MeasureError(f"the fit lies {d:.2f} rad from the static current")
    return float(d)


def release(raw, vdd, trel, i0, g0):
    """The gear's release: the static current per cycle before it (gear 1, the last two whole
    cycles) and vtune's mean over them; the charge into the filter beyond gear 0's static
    current (i0 + g0 (vtune - VOUT)) against time from the release; the release's delay after
    the sampling edge before it."""
    t, i, v = raw["time"], raw["i(vam)"], raw["v(vtune)"]
    edges = crossings(t, raw["v(ref)"], vdd / 2, "fall")
    before = edges[edges < trel]
    if before.size < 3 or edges[-1] < trel:
        raise MeasureError("too few sampling edges around the gear's release")
    if t[-1] < trel + RELEASE_T[-1] - 1e-12:
        raise MeasureError("the run ends before the release's window")
    base = i0 + g0 * (v - VOUT)
    q = np.concatenate([[0.0], np.cumsum(0.5 * ((i - base)[1:] + (i - base)[:-1]) * np.diff(t))])
    static = mean_value(t, i, before[-3], before[-1])
    held = mean_value(t, v, before[-3], before[-1])
    extra = np.interp(trel + RELEASE_T, t, q) - np.interp(trel, t, q)
    if not np.all(np.isfinite(extra)):
        raise MeasureError("the release's charge is not finite")
    return static, held, float(extra[-1]), release_share(extra), float(trel - before[-1])


def release_share(extra):
    """The release's charge against time as a share of its end value; a release under
    RELEASE_SHAPE_C has no shape worth the name (the run's own step error is about 0.5 fC), so
    its charge is taken as arriving at the release."""
    if abs(extra[-1]) < RELEASE_SHAPE_C:
        return np.ones_like(extra)
    return extra / extra[-1]


def low_static(raw, vdd):
    """The static current of a hold at VLO: the mean of its third and fourth cycles."""
    t, i = raw["time"], raw["i(vam)"]
    edges = crossings(t, raw["v(ref)"], vdd / 2, "fall")
    if edges.size < 5:
        raise MeasureError(f"only {edges.size} sampling edges in the hold at {VLO} V")
    q = np.interp(edges[[2, 4]], t, np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))]))
    return float((q[1] - q[0]) / (edges[4] - edges[2]))


def run(ctx, temp, gear, th0, timing, drive):
    params = {"gearv": ctx.vdd if gear else 0, "th0": f"{th0:.6f}", "amp": f"{drive:.4f}",
              "vout": f"{VLO if timing in LOW else VOUT}", **timing}
    name = "sspd_release" if "kick" in timing else f"sspd_g{gear}" + ("_low" if timing in LOW else "")
    result = ctx.run(DECK, f"{name}_{temp:g}", temp, params, raw=True)
    if result.raw is None:
        raise MeasureError(f"{DECK} wrote no vectors at {temp:g} C")
    tslide = float(timing["tslide"].rstrip("n")) * 1e-9
    return result.raw, tslide


def sample_delay(raw, vdd, before):
    """refin's rising edge to the sampling (ref falling) edge, median over the cycles before
    the phase step."""
    t = raw["time"]
    refin = crossings(t, raw["v(refin)"], vdd / 2, "rise")
    ref = crossings(t, raw["v(ref)"], vdd / 2, "fall")
    delays = [ref[ref > edge][0] - edge for edge in refin[refin < before] if np.any(ref > edge)]
    if len(delays) < 2:
        raise MeasureError("fewer than two reference edges before the phase step")
    return float(np.median(delays))


def tank_amplitude(ctx, temp):
    """The sampler's drive: the VCO part's tank amplitude at temp where bench blocks measured
    it first. In a by-hand run of this part alone (never under signoff), the amplitudes of the
    parameter set named by HAGLO_VCO_PARAMS, a whole run of bench blocks at the same corner,
    else the deck's 0.5 V."""
    measured = getattr(ctx, "tank_amplitude_v", None)
    if measured is None:
        path = os.environ.get("HAGLO_VCO_PARAMS")
        if path and "SIGNOFF_HEADER" not in os.environ:
            measured = earlier_amplitude(ctx, path)
        else:
            ctx.log("sspd: no VCO amplitude measured in this run; the tank sine is 0.5 V a side")
            return 0.5
    return float(measured[ctx.temps.index(temp)])


def earlier_amplitude(ctx, path):
    """The tank amplitudes of an earlier parameter set, checked to be of this corner and these
    temperatures."""
    try:
        tree = json.loads(Path(path).read_text())
        amplitude = [float(a) for a in tree["vco"]["amplitude_v"]]
        corner, temps = tree["corner"], tuple(float(t) for t in tree["temps_c"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"HAGLO_VCO_PARAMS {path}: no tank amplitude ({error})") from None
    if corner != ctx.corner or temps != ctx.temps or len(amplitude) != len(temps):
        raise MeasureError(f"HAGLO_VCO_PARAMS {path} is of corner {corner} at {temps}, not this run's")
    ctx.log(f"sspd: tank amplitude by hand from {path}")
    return amplitude


def measure(ctx):
    """bench blocks' entry: the \"sspd\" section of the parameter set, and the sampling delay of
    the \"dividers\" section."""
    out = {"phase_rad": GRID.tolist(), "i_mean_a": [], "kpd_a_per_rad": [], "offset_a": [],
           "response_t_s": RESPONSE_T.tolist(), "response_share": [], "kpd_step_a_per_rad": [],
           "kpd_fit_a_per_rad": [], "clip_a": [], "clip_phase_s": [], "clip_low_a": [], "held_v_per_rad": [],
           "lock_phase_rad": [], "drive_amplitude_v": [], "static_a": [], "anchor_shift_rad": [],
           "release_q_c": [], "release_delay_s": [], "release_t_s": RELEASE_T.tolist(), "release_share": [],
           "vout_v": VOUT, "out_conductance_s": []}
    delays = []
    # the temperatures side by side
    for figures, delay in ctx.map(lambda temp: at(ctx, temp), ctx.temps):
        for key, value in figures.items():
            out[key].append(value)
        delays.append(delay)
    return {"sspd": out, "dividers": {"sample_delay_s": delays}}


def at(ctx, temp):
    """The sspd section's figures at one temperature (a dict of the per-temperature keys), and the
    sampling delay."""
    guess = LOCK_PHASE_RAD - 2 * np.pi * F_VCO * SAMPLE_EDGE_S

    # gear 1 at the design's lock phase: its slide finds this temperature's lock phase
    drive = tank_amplitude(ctx, temp)
    ctx.log(f"sspd at {temp:g} C, gear 1, tank {drive:.3f} V a side")
    raw1, tslide1 = run(ctx, temp, 1, guess, GEAR1, drive)
    e1, i1, h1, ph1 = cycles(raw1, ctx.vdd, guess, tslide1)
    m = e1 > tslide1 + 0.05e-9
    p0, amp = lock_phase(np.mod(ph1[m], 2 * np.pi), h1[m])
    edge = e1[m][0] - np.floor(e1[m][0] * F_REF) / F_REF
    th0 = float(np.angle(np.exp(1j * (p0 - 2 * np.pi * F_VCO * edge))))

    # at that phase, side by side: gear 0 held, then stepped, then slid; each gear held with out
    # at VLO; gear 1 held at VOUT, then released into the filter
    ctx.log(f"sspd at {temp:g} C, gear 0, holds at {VLO} V, gear release")
    (raw0, tslide0), (raw_low0, _), (raw_low1, _), (rawk, _) = ctx.each(
        lambda: run(ctx, temp, 0, th0, GEAR0, drive), lambda: run(ctx, temp, 0, th0, LOW[0], drive),
        lambda: run(ctx, temp, 1, th0, LOW[1], drive), lambda: run(ctx, temp, 1, th0, KICK, drive))
    tstep0 = float(GEAR0["tstep"].rstrip("n")) * 1e-9
    delay = sample_delay(raw0, ctx.vdd, tstep0)
    e0, i0, h0, ph0 = cycles(raw0, ctx.vdd, th0, tslide0)
    before, step, share = step_response(raw0, e0, i0, tstep0, tslide0)
    h = cycle_shares(share)
    dphi = 2 * np.pi * F_VCO * DSTEP_S
    kstep = step / dphi
    held_before = h0[(e0 > tstep0 - 1.2 / F_REF) & (e0 < tstep0)].mean()
    held_after = h0[(e0 > tslide0 - 2.2 / F_REF) & (e0 < tslide0 - 0.5e-9)].mean()
    held_slope = (held_after - held_before) / dphi
    if held_slope <= 0:
        raise MeasureError(f"the held voltage fell with the phase step at {temp:g} C")
    # offset at the held voltage's zero: the hold phase's small miss taken out along the step
    offset = before - kstep * held_before / held_slope
    fits = [slide(e0, i0, h0, ph0, tslide0, h, before + step, p0)]
    before1 = i1[(e1 > tslide1 - 2.2 / F_REF) & (e1 < tslide1)].mean()
    fits.append(slide(e1, i1, h1, ph1, tslide1, h, before1, p0))

    # the holds at VLO and the release: the output conductances and the release's charge
    low = [low_static(raw, ctx.vdd) for raw in (raw_low0, raw_low1)]
    g0 = (before - low[0]) / (VOUT - VLO)
    static1, held1, q_rel, share_rel, delay_rel = release(rawk, ctx.vdd, float(KICK["trel"]), before, g0)
    g_out = [g0, (static1 - low[1]) / (held1 - VLO)]
    # gear 1's static current at the held voltage's zero and VOUT: the hold's miss taken out as
    # in gear 0, and vtune's drift in the hold through the output conductance
    miss = held_before / held_slope
    static = [offset, static1 - kstep * miss * slope_at_zero(fits[1]) / slope_at_zero(fits[0])
              - g_out[1] * (held1 - VOUT)]
    shifts = [anchored(c, value) for c, value in zip(fits, static)]

    # figures of this temperature
    curves = [evaluate(c, GRID - d) for c, d in zip(fits, shifts)]
    fine = np.linspace(-np.pi, np.pi, 1441)
    clips = [evaluate(c, fine - d) for c, d in zip(fits, shifts)]
    # the gain at the lock phase from the step (a sine's secant over dphi is sin(dphi)/dphi
    # of its slope); gear 1 scaled from the fits in the ratio of the gears' slopes
    kpd0 = kstep * dphi / np.sin(dphi)
    slopes = [float(slope_at(c, -d)) for c, d in zip(fits, shifts)]
    out = {"i_mean_a": [curve.tolist() for curve in curves],
           "kpd_a_per_rad": [float(kpd0), float(kpd0 * slopes[1] / slopes[0])],
           "kpd_step_a_per_rad": float(kstep),
           "kpd_fit_a_per_rad": slopes,
           "offset_a": float(offset),
           "response_share": share.tolist(),
           "clip_a": [float(c.max()) for c in clips],
           "clip_low_a": [float(c.min()) for c in clips],
           "clip_phase_s": [float(fine[np.argmax(c)] / (2 * np.pi * F_VCO)) for c in clips],
           "held_v_per_rad": float(held_slope),
           "lock_phase_rad": p0,
           "drive_amplitude_v": drive,
           "static_a": [float(x) for x in static],
           "out_conductance_s": g_out,
           "anchor_shift_rad": shifts,
           "release_q_c": q_rel,
           "release_delay_s": delay_rel,
           "release_share": share_rel.tolist()}
    ctx.log(f"sspd at {temp:g} C: K_pd {kstep * 1e6:.3f} (step) / {slopes[0] * 1e6:.3f} / "
            f"{slopes[1] * 1e6:.3f} uA/rad, offset {offset * 1e9:.1f} nA, "
            f"share at 10 ns {np.interp(10e-9, RESPONSE_T, share):.3f}; gear 1 static {static[1] * 1e9:.1f} nA, "
            f"output conductance {g_out[0] * 1e6:.3f} and {g_out[1] * 1e6:.3f} uA/V, "
            f"fits moved {shifts[0]:.3f} and {shifts[1]:.3f} rad; release {q_rel * 1e15:.2f} fC")
    return out, delay
