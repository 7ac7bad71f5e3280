"""Frequency-locked helper figures of bench `blocks`: the pfd and fll_pump, and the dividers.

    bench/blocks_helper_fll.sp    alone = 0: a pfd + fll_pump pair, the divider lagging 0.1 ns
                                  more each cycle, act cleared once a cycle (NCYC cycles);
                                  alone = 1: two pumps driven alone by long up and dn pulses
                                  (PUMP_CYCLES cycles); the real bias
    bench/blocks_helper_leak.sp   an idle pump's operating point, en high and low
    bench/blocks_helper_chain.sp  a 4 GHz drive at vco_buf's output levels through the real
                                  cml_div2, cml2cmos and tspc_div8, the reference through the
                                  real ref_buf, div_rstn retimed on refd releasing the /8 and
                                  the real pfd

Dead zone: leading pfd output's rise to the timer's fire. Pump current: the mean current of a pump
driven alone by a long up (or dn) pulse, once it runs. t_reset: the later pulse's width.
act_min: the width of the first UP pulse of the sweep that leaves act set (the one before it
did not). Leak: the current into out of an idle pump (up and dn low) at its operating point,
positive into out.
Release: the refd edge that clocks the retimer to the retimer's output (div8_rstn_s), to the
first fdiv edge (div8_release_s); the pfd's ref-path delay (pfd_ref_delay_s): its ref input to
its flip-flop's clock, on every reference edge; the first UP and DN pulses after the release.
Divider delay: the falling differential zero crossing of bufp - bufn (the edge that opens the
/2's slave latch; vco_buf's own delay is not in it) to the fdiv edge it makes, traced stage by
stage (each stage's delay is shorter than its input period, so the edge that causes each output
edge is the last one before it).
"""

import numpy as np

from haglo.measure import MeasureError, crossings

TREF = 4e-9
DSTEP = 0.1e-9
OFFA = 1.0e-9
NCYC = 16
PUMP_CYCLES = 6            # the pumps driven alone: the mean over all pulses but the first
SWEEP_TMAX = "30p"         # the sweep's edges within 5 ps of 20p steps at tt, 8 ps at fast
PUMP_TMAX = "20p"


def pulses(t, v, level):
    """(start, width) of each high pulse of v that both starts and ends inside the run."""
    rise, fall = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    out = []
    for r in rise:
        later = fall[fall > r]
        if later.size:
            out.append((r, later[0] - r))
    return np.array(out).reshape(-1, 2)


def in_window(p, lo, hi):
    sel = p[(p[:, 0] >= lo) & (p[:, 0] < hi)]
    return sel[0] if sel.size else None


def value_at(t, v, when):
    return float(np.interp(when, t, v))


def running(t, r, pump, drive, half):
    """Mean current of a pump driven alone, from 0.2 ns after fire to 0.05 ns before its pulse
    ends, over every pulse but the first."""
    p = pulses(t, r[f"v({drive})"], half)
    fire = crossings(t, r[f"v(xf{pump}.fire)"], half, "rise")
    means = []
    for start, width in p[1:]:
        f = fire[(fire > start) & (fire < start + width)]
        if f.size and start + width - 0.05e-9 > f[0] + 0.4e-9:
            m = (t > f[0] + 0.2e-9) & (t < start + width - 0.05e-9)
            means.append(float(np.trapezoid(r[f"i(vout_{pump})"][m], t[m]) / (t[m][-1] - t[m][0])))
    if len(means) < 2:
        raise MeasureError(f"pump {pump} ran on {len(means)} pulses past its dead zone")
    return float(np.mean(means))


def fll_at(ctx, temp, ref_delay_s):
    """Dead zone, pump current, act and leak at one temperature, from the sweep, the pumps driven
    alone and the idle pump, side by side. The sweep's divider lags the reference by OFFA plus
    the pfd's ref-path delay (ref_delay_s, from the chain run), so the offset at the pfd's
    flip-flops starts at OFFA."""
    offa = OFFA + ref_delay_s
    run, alone, leak = ctx.each(
        lambda: ctx.run("bench/blocks_helper_fll.sp", f"helper_fll_{temp:g}", temp,
                        {"tref": TREF, "dstep": DSTEP, "offa": offa, "ncyc": NCYC, "tmax": SWEEP_TMAX,
                         "alone": 0}, raw=True),
        lambda: ctx.run("bench/blocks_helper_fll.sp", f"helper_pumps_{temp:g}", temp,
                        {"tref": TREF, "ncyc": PUMP_CYCLES, "tmax": PUMP_TMAX, "alone": 1}, raw=True),
        lambda: ctx.run("bench/blocks_helper_leak.sp", f"helper_leak_{temp:g}", temp))
    alone, leak = alone.raw, leak.values
    r, half = run.raw, ctx.vdd / 2
    t = r["time"]
    ref = crossings(t, r["v(ref_a)"], half, "rise")
    if ref.size < NCYC:
        raise MeasureError(f"fll at {temp:g} C: {ref.size} reference edges, {NCYC} expected")
    up, dn = pulses(t, r["v(up_a)"], half), pulses(t, r["v(dn_a)"], half)
    fire = crossings(t, r["v(xfa.fire)"], half, "rise")

    # per cycle of the sweep: UP, fire, act before its clear, the quiet current after it
    rows = []
    for k in range(NCYC):
        off = offa + k * DSTEP
        lead = in_window(up, ref[k] + ref_delay_s - 0.2e-9, ref[k] + ref_delay_s + 0.5e-9)
        late = in_window(dn, ref[k] + off - 0.2e-9, ref[k] + off + 0.5e-9)
        if lead is None or late is None:
            raise MeasureError(f"fll at {temp:g} C: a pfd pulse of cycle {k} is missing")
        f = fire[(fire > lead[0]) & (fire < lead[0] + lead[1] + 0.2e-9)]
        rows.append(dict(width=lead[1], late=late[1], dz=f[0] - lead[0] if f.size else None,
                         act=value_at(t, r["v(act_a)"], ref[k] + off + 0.8e-9) > half))

    # dead zone: leading edge to fire, up from the sweep, dn from the pump driven alone
    dz_up = [x["dz"] for x in rows if x["dz"] is not None]
    if len(dz_up) < 3:
        raise MeasureError(f"fll at {temp:g} C: the timer fired on {len(dz_up)} cycles of the sweep")
    ta = alone["time"]
    d = pulses(ta, alone["v(dn_d)"], half)
    fire_d = crossings(ta, alone["v(xfd.fire)"], half, "rise")
    dz_dn = [fire_d[fire_d > s0][0] - s0 for s0, w in d[1:] if np.any((fire_d > s0) & (fire_d < s0 + w))]
    if len(dz_dn) < 2:
        raise MeasureError(f"fll at {temp:g} C: the timer fired on {len(dz_dn)} dn pulses")
    dz_up, dz_dn = float(np.median(dz_up)), float(np.median(dz_dn))

    # pump current: a pump driven alone, once it runs
    i_up, i_dn = -running(ta, alone, "c", "up_c", half), running(ta, alone, "d", "dn_d", half)
    if i_up <= 0 or i_dn <= 0:
        raise MeasureError(f"fll at {temp:g} C: pump current of the wrong sign (up {i_up}, dn {i_dn})")

    # act: the first pulse of the sweep that leaves it set, and every wider one too
    flags = [x["act"] for x in rows]
    if True not in flags:
        raise MeasureError(f"fll at {temp:g} C: act never set")
    k = flags.index(True)
    if k == 0 or not all(flags[k:]):
        raise MeasureError(f"fll at {temp:g} C: act is not set by exactly the wider pulses")

    # act timing the logic sees: set after the leading edge, cleared after act_clr
    act_rise = crossings(t, r["v(act_a)"], half, "rise")
    act_fall = crossings(t, r["v(act_a)"], half, "fall")
    clr = crossings(t, r["v(clr_a)"], half, "rise")
    set_delays = []
    for a in act_rise:
        before = up[up[:, 0] < a]
        if before.size and a < before[-1, 0] + before[-1, 1] + 0.1e-9:
            set_delays.append(a - before[-1, 0])
    clr_delays = [f - clr[clr < f][-1] for f in act_fall if np.any(clr < f)]
    if not set_delays or not clr_delays:
        raise MeasureError(f"fll at {temp:g} C: no act set or clear to time")

    # leak at out, idle: the pump's operating point with en high and low
    if "leak_en1_na" not in leak or "leak_en0_na" not in leak:
        raise MeasureError(f"fll at {temp:g} C: the leak deck printed no leak")
    return dict(dz_s=(dz_up + dz_dn) / 2, dz_up_s=dz_up, dz_dn_s=dz_dn, i_pump_a=(i_up + i_dn) / 2,
                i_up_a=i_up, i_dn_a=i_dn, t_reset_s=float(np.median([x["late"] for x in rows])),
                act_min_s=float(rows[k]["width"]),
                act_max_unset_s=float(rows[k - 1]["width"]), act_set_s=float(np.median(set_delays)),
                act_clr_s=float(np.median(clr_delays)), leak_in_a=leak["leak_en1_na"] * 1e-9,
                leak_in_en0_a=leak["leak_en0_na"] * 1e-9)


def last_before(edges, when):
    sel = edges[edges < when]
    if not sel.size:
        raise MeasureError("no cause edge before an output edge")
    return sel[-1]


def dividers_at(ctx, temp):
    """refd delay, the /8's release and the chain's delay at one temperature."""
    run = ctx.run("bench/blocks_helper_chain.sp", f"helper_chain_{temp:g}", temp, raw=True)
    r, half = run.raw, ctx.vdd / 2
    t = r["time"]
    refin = crossings(t, r["v(refin)"], half, "rise")
    refd = crossings(t, r["v(refd)"], half, "rise")
    rstn = crossings(t, r["v(div_rstq)"], half, "rise")
    ref_dl = crossings(t, r["v(xpfd.ref_dl)"], half, "rise")
    fdiv = crossings(t, r["v(fdiv)"], half, "rise")
    clk = crossings(t, r["v(clk2g)"], half, "rise")
    d2 = crossings(t, r["v(d2p)"] - r["v(d2n)"], 0.0, "rise")
    vco = crossings(t, r["v(bufp)"] - r["v(bufn)"], 0.0, "fall")
    if rstn.size != 1:
        raise MeasureError(f"chain at {temp:g} C: rstn rose {rstn.size} times, once expected")

    # refin -> refd, every reference edge
    refd_delay = [d - last_before(refin, d) for d in refd if d > refin[0]]

    # the pfd's ref-path delay, every reference edge
    pfd_ref_delay = [d - last_before(refd, d) for d in ref_dl if d > refd[0]]
    if not pfd_ref_delay:
        raise MeasureError(f"chain at {temp:g} C: no delayed reference edge in the pfd")

    # release: the refd edge that clocked the retimer, rstn, the first fdiv edge
    if np.any(fdiv < rstn[0]):
        raise MeasureError(f"chain at {temp:g} C: fdiv rose while the /8 was held")
    after = fdiv[fdiv > rstn[0]]
    if after.size < 2:
        raise MeasureError(f"chain at {temp:g} C: {after.size} fdiv edges after the release")
    t_refd = last_before(refd, rstn[0])
    first_clk = last_before(clk, after[0])

    # the pfd's first pulses after the release: both rise, the first pair of edges
    up, dn = pulses(t, r["v(up)"], half), pulses(t, r["v(dn)"], half)
    up, dn = up[up[:, 0] > rstn[0]], dn[dn[:, 0] > rstn[0]]
    if not up.size or not dn.size:
        raise MeasureError(f"chain at {temp:g} C: the pfd gave no UP and DN pair after the release")

    # the chain's delay on the later fdiv edges, stage by stage
    parts = []
    for f in after[1:]:
        c = last_before(clk, f)
        d = last_before(d2, c)
        v = last_before(vco, d)
        parts.append((f - c, c - d, d - v))
    parts = np.mean(parts, axis=0)
    periods = np.array([TREF / 8, TREF / 8, TREF / 16])
    if np.any(parts >= periods) or np.any(parts <= 0):
        raise MeasureError(f"chain at {temp:g} C: a stage delay {parts} is not inside its input period")
    return dict(refd_delay_s=float(np.mean(refd_delay)), div8_release_s=after[0] - t_refd,
                div8_rstn_s=rstn[0] - t_refd, div8_first_s=after[0] - first_clk,
                pfd_ref_delay_s=float(np.mean(pfd_ref_delay)), release_up_s=float(up[0, 1]),
                release_dn_s=float(dn[0, 1]),
                fdiv_delay_s=float(parts.sum()), div8_ripple_s=float(parts[0]),
                cvt_delay_s=float(parts[1]), div2_delay_s=float(parts[2]))


def measure(ctx):
    """bench blocks' entry: the \"fll\" and \"dividers\" sections of the parameter set."""
    def at(temp):
        # divider chain, reference buffer, retimer and the pfd's ref-path delay
        ctx.log(f"helper: divider chain at {temp:g} C")
        chain = dividers_at(ctx, temp)

        # pfd and pump
        ctx.log(f"helper: pfd and fll_pump at {temp:g} C")
        return chain, fll_at(ctx, temp, chain["pfd_ref_delay_s"])

    # the temperatures side by side
    fll, dividers = {}, {}
    for chain, pump in ctx.map(at, ctx.temps):
        for key, value in chain.items():
            dividers.setdefault(key, []).append(float(value))
        for key, value in pump.items():
            fll.setdefault(key, []).append(value)
    return {"fll": fll, "dividers": dividers}
