"""The VCO's impulse sensitivity (ISF) from small charge kicks, an input of the noise estimates.

bench/blocks_isf.sp holds the transistor VCO on its coil with its real loads (vco_buf with
cml_div2 behind it, the sspd's sampler and dummy) and the real bias block, at the corner through
ctx, as bench/blocks_vco_point.sp does. In one transient (trap, at most T/200 a step, T the
free-running period read from a short run ahead of it) it kicks outp with `count` short current
pulses of Q_KICK each (1 ps flat, 2 ps edges), one every SPACING_CYCLES cycles plus 1/count of a
cycle, so that the kicks walk once across the cycle; then one kick of 2 Q_KICK (the linearity
check).

Definitions (t: time; vd = v(outp) - v(outn), the differential tank voltage):

    phase theta   the oscillator's phase in radians, 0 at a rising zero crossing of vd and pi at
                  a falling one (vd ~ A sin theta); theta_k is the phase at kick k's centre
    phi(t)        the phase less its free-running part: crossing i at time c_i, counted n_i
                  cycles (whole at a rising crossing, half at a falling one), obeys
                  n_i = F(c_i) + e [falling] + sum_k phi_k / (2 pi) [c_i > t_k],
                  F a smooth free run (a cubic spline in t with knots KNOT_S apart, fitted: the
                  tank's bias still settles over tens of ns), e the falling crossings' offset;
                  crossings from KICK_HALF_S before a kick's centre to SETTLE_CYCLES after it
                  are left out
    phi_k         the phase shift of kick k (rad, positive: the crossings come earlier)
    h_p(theta)    phi_k / q, the phase per charge into outp alone (rad/C); outn's is
                  h_p(theta - pi) by symmetry
    q_max         the tank's largest charge swing at outp, C_se * amp, with C_se = 2 C_diff the
                  single-ended tank capacitance, C_diff = 1 / ((2 pi f)^2 L_DIFF_H)
    Gamma(theta)  h_p(theta) * q_max, the dimensionless ISF (Hajimiri and Lee, IEEE JSSC 33(2),
                  1998); between the kicks' phases it is taken linear in theta (periodic)
    isf_rms       sqrt(mean over theta of Gamma^2), of that piecewise-linear Gamma
    isf_dc        mean over theta of Gamma (c_0 / 2 in Hajimiri's notation), the same way

Returned by kicks(): theta_rad, h_p_rad_per_c (one a kick), h_diff_rad_per_c (None: the
differential kick is not run), isf_rms, isf_dc, f_hz (the free run's f at the kicks, from the
fit), amp_v (the peak of v(outp) over the cycle below), q_max_c, q_kick_c, and beyond these:
fourier (Gamma's Fourier series to HARMONICS, least squares on the kicks: c0, a1, b1, a2, b2,
...), linearity (the 2x kick's shift less twice the small kicks' at its phase, over twice the
largest small kick's shift; it lands within a few degrees of the first small kick, and the
small kicks' shift at its phase is taken linear in theta between them), residual_rad (the
fit's rms residual of the phase), cycle (one free-running cycle, the run's last, well after the
2x kick: theta_rad and the node voltages vp, vn, vtail, vgbp, vgbn at each of CYCLE_POINTS
phases, for the .noise runs), idd_a (the supply current over that cycle, the whole deck), band,
fine, vtune_v, temp_c.
free_cycle() gives f_hz, amp_v, q_max_c, cycle and idd_a of the same deck without kicks.
"""

import numpy as np

from haglo.measure import MeasureError, crossings

L_DIFF_H = 1.00e-9          # netlist/coil.sp: L_diff of the coil
Q_KICK = 5e-15              # C: a few fC, the phase shift up to about 2 mrad
SPACING_CYCLES = 4          # cycles from kick to kick: the phase settles within about 1.5
SETTLE_CYCLES = 1.5         # crossings this soon after a kick are left out of the fit
KICK_HALF_S = 3e-12         # and those this soon before its centre (a kick lasts 5 ps)
START_S = 7e-9              # the first kick: the tank's bias (gate filters of 10 ns) near settled
FIT_FROM_S = 4e-9           # crossings counted from here
KNOT_S = 3e-9               # the free run's spline knots
HARMONICS = 4
CYCLE_POINTS = 16
STEPS_A_CYCLE = 200
FREE_STEPS = 50             # a free-running cycle's bias points need no finer step
LINEARITY_MAX = 0.05        # the 2x kick must move the phase 2x within this share of the peak


def _basis_spline(t, knots):
    from scipy.interpolate import BSpline
    k = np.concatenate([[knots[0]] * 3, knots, [knots[-1]] * 3])
    return BSpline.design_matrix(np.clip(t, knots[0], knots[-1]), k, 3).toarray()


def fourier_rows(theta, harmonics=HARMONICS):
    cols = [np.ones_like(theta)]
    for m in range(1, harmonics + 1):
        cols += [np.cos(m * theta), np.sin(m * theta)]
    return np.stack(cols, axis=1)


def fourier_fit(theta, values, harmonics=HARMONICS):
    """Coefficients (c0, a1, b1, ...) of values = c0 + sum a_m cos(m theta) + b_m sin(m theta)."""
    theta, values = np.asarray(theta, dtype=float), np.asarray(values, dtype=float)
    if theta.size < 2 * harmonics + 1 + 4:
        raise MeasureError(f"{theta.size} kicks are too few for {harmonics} harmonics")
    gaps = np.diff(np.sort(np.concatenate([np.mod(theta, 2 * np.pi), [np.mod(theta.min(), 2 * np.pi) + 2 * np.pi]])))
    if gaps.max() > 2 * np.pi / harmonics / 2:
        raise MeasureError(f"the kicks leave a gap of {np.degrees(gaps.max()):.0f} degrees in the cycle")
    coef, *_ = np.linalg.lstsq(fourier_rows(theta, harmonics), values, rcond=None)
    return coef


def fourier_value(coef, theta):
    harmonics = (len(coef) - 1) // 2
    return fourier_rows(np.atleast_1d(np.asarray(theta, dtype=float)), harmonics) @ coef


def periodic(theta, values):
    """The kicks' (theta, values) sorted in theta with the first repeated a cycle on."""
    theta = np.mod(np.asarray(theta, dtype=float), 2 * np.pi)
    order = np.argsort(theta)
    t, v = theta[order], np.asarray(values, dtype=float)[order]
    return np.concatenate([t[-1:] - 2 * np.pi, t, t[:1] + 2 * np.pi]), np.concatenate([v[-1:], v, v[:1]])


def value_at(theta_k, values, theta):
    """Values between the kicks' phases, linear in theta (periodic)."""
    t, v = periodic(theta_k, values)
    return np.interp(np.mod(np.asarray(theta, dtype=float), 2 * np.pi), t, v)


def rms_dc(theta_k, values):
    """Root mean square and mean over one cycle of the piecewise-linear values."""
    t, v = periodic(theta_k, values)
    t0 = t[1]
    grid = t0 + np.linspace(0.0, 2 * np.pi, 4097)
    x = np.interp(grid, t, v)
    return float(np.sqrt(np.trapezoid(x ** 2, grid) / (2 * np.pi))), float(np.trapezoid(x, grid) / (2 * np.pi))


def fourier_rms_dc(coef):
    """Root mean square and mean over one cycle of the series."""
    return float(np.sqrt(coef[0] ** 2 + 0.5 * np.sum(np.asarray(coef[1:]) ** 2))), float(coef[0])


def phase_shifts(t, vd, kick_times, settle_s, fit_from_s=FIT_FROM_S, knot_s=KNOT_S):
    """Each kick's phase shift and phase from the differential tank voltage (see the module's
    definitions). Returns (phi_k rad, theta_k rad, f Hz at the kicks, rms residual rad)."""
    t, vd = np.asarray(t, dtype=float), np.asarray(vd, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    rise, fall = crossings(t, vd, 0.0, "rise"), crossings(t, vd, 0.0, "fall")
    c = np.concatenate([rise, fall])
    kind = np.concatenate([np.zeros(rise.size), np.ones(fall.size)])
    order = np.argsort(c)
    c, kind = c[order], kind[order]
    if c.size < 10 or np.any(np.diff(kind) == 0):
        raise MeasureError("the tank's rising and falling crossings do not alternate")
    n = np.arange(c.size) / 2.0 - (0.5 if kind[0] else 0.0)   # cycles, whole at a rising one
    if kick_times.size == 0 or kick_times[0] < fit_from_s or kick_times[-1] > c[-1]:
        raise MeasureError("a kick lies outside the counted crossings")
    keep = c >= fit_from_s
    for tk in kick_times:
        keep &= ~((c > tk - KICK_HALF_S) & (c < tk + settle_s))
    c, n, kind = c[keep], n[keep], kind[keep]
    before = np.array([np.count_nonzero(c < tk) for tk in kick_times])
    after = np.array([np.count_nonzero(c > tk) for tk in kick_times])
    if np.any(np.diff(np.concatenate([before, [c.size]])) < 3) or np.any(after < 3):
        raise MeasureError("fewer than three counted crossings between two kicks")
    span = c[-1] - c[0]
    knots = np.linspace(c[0], c[-1], max(2, int(round(span / knot_s)) + 1))
    steps = (c[:, None] > kick_times[None, :]).astype(float)
    m = np.concatenate([_basis_spline(c, knots), kind[:, None], steps], axis=1)
    y = n
    x, *_ = np.linalg.lstsq(m, y, rcond=None)
    residual = float(np.sqrt(np.mean((y - m @ x) ** 2)) * 2 * np.pi)
    nb = len(knots) + 2
    phi = 2 * np.pi * x[nb + 1:]
    # the free run's phase (cycles) at each kick, before its own step
    free = _basis_spline(kick_times, knots) @ x[:nb]
    prior = np.array([np.sum(x[nb + 1:][:k]) for k in range(kick_times.size)])
    theta = np.mod(2 * np.pi * (free + prior), 2 * np.pi)
    dt = 1e-12
    fk = (_basis_spline(kick_times + dt, knots) @ x[:nb] - free) / dt
    if not np.all(np.isfinite(phi)):
        raise MeasureError("the kicks' phase shifts are not finite")
    return phi, theta, fk, residual


def kicks(ctx, band, fine, vtune, temp, count=32):
    """The VCO's impulse sensitivity at one setting (coarse band, fine code, vtune V, temp C)
    from `count` charge kicks into outp in one transient (see the module's definitions for every
    returned key)."""
    if count < 20 or count > 50:
        raise MeasureError("20 to 50 kicks")
    tag = int(round(temp)) + 100 + 1000 * int(band) + 100000 * int(fine)
    params = {"vt": vtune, "fine": fine, **{f"c{bit}": band >> bit & 1 for bit in range(5)},
              "nk": count, "mk": SPACING_CYCLES, "qk": f"{Q_KICK:.6g}", "tk0": f"{START_S:.6g}", "tag": tag,
              "spc": STEPS_A_CYCLE}
    name = f"isf_{temp:g}_b{band}_f{fine}"
    path = ctx.folder / f"isf_{tag}.raw"
    path.unlink(missing_ok=True)
    run = ctx.run("bench/blocks_isf.sp", name, temp, params, minutes=30)
    period, tk2 = run.values.get("kick_period_s"), run.values.get("kick2_s")
    if period is None or tk2 is None or not period > 0:
        raise MeasureError(f"{name}: no kick period printed")
    from haglo import ngspice
    data = ngspice.read_raw(path)
    return analyse(data, run.values["f0_hz"], period, tk2, count,
                   {"band": int(band), "fine": int(fine), "vtune_v": float(vtune), "temp_c": float(temp)}, name)


def free_cycle(ctx, band, fine, vtune, temp, count=24):
    """The free-running VCO's cycle without kicks, in the kicks' deck at FREE_STEPS a cycle (the
    kicks at zero charge): f_hz (from its zero crossings over the last 10 cycles before the
    place of the 2x kick), amp_v, q_max_c, cycle and idd_a as kicks() gives them."""
    tag = int(round(temp)) + 100 + 1000 * int(band) + 100000 * int(fine)
    params = {"vt": vtune, "fine": fine, **{f"c{bit}": band >> bit & 1 for bit in range(5)},
              "nk": count, "mk": SPACING_CYCLES, "qk": 0, "tk0": f"{START_S:.6g}", "tag": tag,
              "spc": FREE_STEPS}
    name = f"cycle_{temp:g}_b{band}_f{fine}"
    path = ctx.folder / f"isf_{tag}.raw"
    path.unlink(missing_ok=True)
    run = ctx.run("bench/blocks_isf.sp", name, temp, params, minutes=30)
    tk2 = run.values.get("kick2_s")
    if tk2 is None:
        raise MeasureError(f"{name}: no kick time printed")
    from haglo import ngspice
    data = _names(ngspice.read_raw(path), name)
    t, vd = data["time"], data["vd"]
    rise = crossings(t, vd, 0.0, "rise")
    last = rise[rise < tk2][-11:]
    if last.size < 11:
        raise MeasureError(f"{name}: fewer than ten cycles")
    f_hz = 10.0 / (last[-1] - last[0])
    found = _cycle(data, last[-2], last[-1])
    c_diff = 1.0 / ((2 * np.pi * f_hz) ** 2 * L_DIFF_H)
    return {"f_hz": f_hz, "q_max_c": float(2 * c_diff * found["amp_v"]), **found,
            "band": int(band), "fine": int(fine), "vtune_v": float(vtune), "temp_c": float(temp)}


def _names(data, name):
    data = {key.replace("v(v", "v").rstrip(")") if key.startswith("v(v") else key: value
            for key, value in data.items()}
    for key in ("time", "vd", "v(tankp)", "v(tankn)", "vtail", "vgbp", "vgbn", "i(vdd)"):
        if key not in data:
            raise MeasureError(f"{name}: the run lacks {key}")
    return data


def _cycle(data, a, b):
    """The node voltages at CYCLE_POINTS phases of the cycle from rising crossing a to b, the
    peak of v(outp) and the supply current over it."""
    t = data["time"]
    grid = a + (b - a) * np.arange(CYCLE_POINTS) / CYCLE_POINTS
    inside = (t >= a) & (t <= b)
    cycle = {"theta_rad": (2 * np.pi * np.arange(CYCLE_POINTS) / CYCLE_POINTS).tolist()}
    for key, vector in (("vp", "v(tankp)"), ("vn", "v(tankn)"), ("vtail", "vtail"),
                        ("vgbp", "vgbp"), ("vgbn", "vgbn")):
        cycle[key] = np.interp(grid, t, data[vector]).tolist()
    idd = -float(np.trapezoid(data["i(vdd)"][inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return {"amp_v": float(np.max(data["v(tankp)"][inside])), "cycle": cycle, "idd_a": idd}


def analyse(data, f0, period, tk2, count, setting, name="isf"):
    """kicks()'s figures from its run: the saved vectors (time, vd, v(tankp), v(tankn), vtail,
    vgbp, vgbn, i(vdd)), the free run's f read ahead of the kicks, the kick period, the 2x
    kick's delay and the kicks' count; setting is added to the result."""
    data = _names(data, name)
    t, vd = data["time"], data["vd"]
    # a kick's centre: its delay, one 2 ps edge and half its 1 ps top
    centre = 2.5e-12
    times = START_S + centre + period * np.arange(count)
    t2 = tk2 + centre
    phi, theta, fk, residual = phase_shifts(t, vd, np.concatenate([times, [t2]]), SETTLE_CYCLES / f0)
    phi, phi2, theta, theta2 = phi[:-1], phi[-1], theta[:-1], theta[-1]
    f_hz = float(np.mean(fk[:-1]))

    # one free-running cycle: the run's last, well after the 2x kick
    rise = crossings(t, vd, 0.0, "rise")
    free = rise[rise > t2 + 4.0 / f0]
    if free.size < 2:
        raise MeasureError(f"{name}: no whole free-running cycle after the kicks")
    found = _cycle(data, free[-2], free[-1])
    amp, cycle, idd = found["amp_v"], found["cycle"], found["idd_a"]

    c_diff = 1.0 / ((2 * np.pi * f_hz) ** 2 * L_DIFF_H)
    q_max = 2 * c_diff * amp
    h = phi / Q_KICK
    coef = fourier_fit(theta, h * q_max)
    rms, dc = rms_dc(theta, h * q_max)
    expected = 2 * Q_KICK * float(value_at(theta, h, theta2))
    linearity = float((phi2 - expected) / (2 * np.max(np.abs(phi))))
    if abs(linearity) > LINEARITY_MAX:
        raise MeasureError(f"{name}: the 2x kick moved the phase {phi2 * 1e3:.3f} mrad, twice the small "
                           f"kicks' is {expected * 1e3:.3f} mrad: {linearity * 100:+.1f} % of the peak (not linear)")
    return {
        "theta_rad": theta.tolist(),
        "h_p_rad_per_c": h.tolist(),
        "h_diff_rad_per_c": None,
        "isf_rms": rms,
        "isf_dc": dc,
        "f_hz": f_hz,
        "amp_v": amp,
        "q_max_c": float(q_max),
        "q_kick_c": Q_KICK,
        "fourier": coef.tolist(),
        "linearity": linearity,
        "residual_rad": residual,
        "cycle": cycle,
        "idd_a": idd,
        **setting,
    }
