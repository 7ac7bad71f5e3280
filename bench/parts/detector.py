"""Detector figures of bench `blocks`: the sub-sampling detector's mean pump current against the
VCO's phase at the sampling instant, in each gear, its gain and offset at the lock phase, and
the share of one cycle's charge that has reached the filter against time.

    bench/blocks_sspd.sp   ref_buf and sspd on the real bias; an ideal 4 GHz tank sine through
                           the tank's impedance; held at a fixed phase, then the sampling phase
                           stepped by dstep, then the tank slid fslip above 16 x f_ref so that
                           the sampled phase runs through a whole period in eight cycles

Each reference cycle, from one sampling (ref falling) edge to the next, gives its mean current
into out, its held voltage (v(hp) - v(hn) while pulse is high) and the tank's phase at its edge.
The lock phase is where the held voltage crosses zero with the slope that locks (rising); phases
are counted from it. Gear 1 runs first, at a phase from the design; its slide finds the lock
phase, at which gear 0 then holds, so that the offset is read where the loop locks.

The mirrors hand part of a cycle's charge to the next cycles; the phase step gives those shares
(h_j), and the slide's per-cycle charges are freed of them (q_k = sum_j h_j Q_(k-j)) before the
characteristic is fitted by three harmonics.
"""

import numpy as np

from haglo.measure import MeasureError, crossings

F_REF = 250e6
F_VCO = 16 * F_REF
DECK = "bench/blocks_sspd.sp"
LOCK_PHASE_RAD = 0.51             # lock phase at the sampling edge at tt, 27 C (a first guess only)
SAMPLE_EDGE_S = 1.192e-9          # the sampling edge of the deck's first cycle at tt, 27 C
DSTEP_S = 10e-12                  # the phase step: 0.25 rad at 4 GHz
SLIP_HZ = 31.25e6                 # 45 degrees a reference cycle
GEAR0 = {"tstep": "16.5n", "tslide": "28.9n", "tstop": "61.5n"}
GEAR1 = {"tstep": "1", "tslide": "8.5n", "tstop": "41.5n"}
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


def slide(edges, current, held, phase, tslide, h, before, p0):
    """The characteristic over one period, from the slide's cycles, as a harmonic fit."""
    m = edges > tslide + 0.05e-9
    if np.count_nonzero(m) < 8:
        raise MeasureError(f"only {np.count_nonzero(m)} cycles in the slide")
    q = free_of_spill(current[m], h, before)
    x = np.angle(np.exp(1j * (phase[m] - p0)))
    return harmonic_fit(x, q)


def run(ctx, temp, gear, th0, timing, drive):
    params = {"gearv": ctx.vdd if gear else 0, "th0": f"{th0:.6f}", "amp": f"{drive:.4f}", **timing}
    result = ctx.run(DECK, f"sspd_g{gear}_{temp:g}", temp, params, raw=True)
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
    it first, else the deck's 0.5 V (a by-hand run of this part alone)."""
    measured = getattr(ctx, "tank_amplitude_v", None)
    if measured is None:
        ctx.log("sspd: no VCO amplitude measured in this run; the tank sine is 0.5 V a side")
        return 0.5
    return float(measured[ctx.temps.index(temp)])


def measure(ctx):
    """bench blocks' entry: the \"sspd\" section of the parameter set, and the sampling delay of
    the \"dividers\" section."""
    out = {"phase_rad": GRID.tolist(), "i_mean_a": [], "kpd_a_per_rad": [], "offset_a": [],
           "response_t_s": RESPONSE_T.tolist(), "response_share": [], "kpd_step_a_per_rad": [],
           "kpd_fit_a_per_rad": [], "clip_a": [], "clip_phase_s": [], "clip_low_a": [], "held_v_per_rad": [],
           "lock_phase_rad": [], "drive_amplitude_v": []}
    delays = []
    guess = LOCK_PHASE_RAD - 2 * np.pi * F_VCO * SAMPLE_EDGE_S
    for temp in ctx.temps:
        # gear 1 at the design's lock phase: its slide finds this temperature's lock phase
        drive = tank_amplitude(ctx, temp)
        ctx.log(f"sspd at {temp:g} C, gear 1, tank {drive:.3f} V a side")
        raw1, tslide1 = run(ctx, temp, 1, guess, GEAR1, drive)
        e1, i1, h1, ph1 = cycles(raw1, ctx.vdd, guess, tslide1)
        m = e1 > tslide1 + 0.05e-9
        p0, amp = lock_phase(np.mod(ph1[m], 2 * np.pi), h1[m])
        edge = e1[m][0] - np.floor(e1[m][0] * F_REF) / F_REF
        th0 = float(np.angle(np.exp(1j * (p0 - 2 * np.pi * F_VCO * edge))))

        # gear 0 held at that phase, then stepped, then slid
        ctx.log(f"sspd at {temp:g} C, gear 0")
        raw0, tslide0 = run(ctx, temp, 0, th0, GEAR0, drive)
        tstep0 = float(GEAR0["tstep"].rstrip("n")) * 1e-9
        delays.append(sample_delay(raw0, ctx.vdd, tstep0))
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

        # figures of this temperature
        curves = [evaluate(c, GRID) for c in fits]
        fine = np.linspace(-np.pi, np.pi, 1441)
        clips = [evaluate(c, fine) for c in fits]
        out["i_mean_a"].append([curve.tolist() for curve in curves])
        # the gain at the lock phase from the step (a sine's secant over dphi is sin(dphi)/dphi
        # of its slope); gear 1 scaled from the fits in the ratio of the gears' slopes
        kpd0 = kstep * dphi / np.sin(dphi)
        out["kpd_a_per_rad"].append([float(kpd0), float(kpd0 * slope_at_zero(fits[1]) / slope_at_zero(fits[0]))])
        out["kpd_step_a_per_rad"].append(float(kstep))
        out["kpd_fit_a_per_rad"].append([float(slope_at_zero(c)) for c in fits])
        out["offset_a"].append(float(offset))
        out["response_share"].append(share.tolist())
        out["clip_a"].append([float(c.max()) for c in clips])
        out["clip_low_a"].append([float(c.min()) for c in clips])
        out["clip_phase_s"].append([float(fine[np.argmax(c)] / (2 * np.pi * F_VCO)) for c in clips])
        out["held_v_per_rad"].append(float(held_slope))
        out["lock_phase_rad"].append(p0)
        out["drive_amplitude_v"].append(drive)
        ctx.log(f"sspd at {temp:g} C: K_pd {kstep * 1e6:.3f} (step) / {slope_at_zero(fits[0]) * 1e6:.3f} / "
                f"{slope_at_zero(fits[1]) * 1e6:.3f} uA/rad, offset {offset * 1e9:.1f} nA, "
                f"share at 10 ns {np.interp(10e-9, RESPONSE_T, share):.3f}")
    return {"sspd": out, "dividers": {"sample_delay_s": delays}}
