"""VCO figures of bench `blocks`: the tuning table, the fine unit and its ramp, the tank coefficient.

Every deck holds the VCO on its coil with its real loads (vco_buf with cml_div2 behind it, the
sspd's sampler and dummy) and the real bias block, at the corner's process and supply:

    bench/blocks_vco.sp        vtune swept in one transient a band (a leg): held at LEG_V[0] while
                               the tank starts, then ramped straight to LEG_V[1] in LEG_RAMP_S
                               (or down, from LEG_V[1]); vtune on the loop filter as in lock, the
                               sweep's source through 250 ohm and a second on C1; the tank,
                               vtune, the section-B varactor gates and their bias written for
                               each leg
    bench/blocks_vco_point.sp  f of a kicked VCO at one setting, 1.45 ns from its own operating
                               point, with one fine unit's control at a level (vtune held)
    bench/blocks_vco_unit.sp   one fine unit switching in, on the coil, at ns steps

The table is f against vtune's cycle mean with vtune on the filter's own impedance: the tank's
second harmonic reaches vtune through the varactors' wells (about 35 mV p-p on C2, some 10 ohm
at 8 GHz), which moves f by about +350 ppm against a stiff vtune at band 14, 0.6 V, 27 C at tt
(+77 to +440 ppm over the bands in use inside the window, -40 to 125 C), a shift the loop holds
as a static vtune offset and the table therefore carries. The deck also drives C1, which the
ramp would otherwise leave behind. The point runs hold vtune (1 kohm onto 34 pF): their figures
are differences between runs alike (the fine unit's step and share), in which the shift
cancels, and the amplitude, which the ripple raises by about 1.7 mV.

The table is at fine code 7 at every temperature (the model moves it by the measured unit, its
step going as f^3). Each leg's cycles are counted: with n(t) the tank's half cycles at the zero
crossings of its differential voltage (timed by interpolation), the phase is the integral of f,

    n(t_i) = n_0 + e [falling] + int_t0^t_i ( F(v(tau)) + S(v(tau)) delta(tau) ) dtau,

F(v) the static tuning curve (a cubic B-spline on KNOTS_V), v the cycle mean of vtune, e the
falling crossings' offset, and delta the cycle mean of the section-B varactors' gates less
their bias at the operating point. Those gates are AC-coupled and held through 10 kohm
(about 11 ns), so a ramp fast enough for the CPU budget drags them 20 to 60 mV off their bias;
S (df/dgate, hats on SKNOTS_V) carries that back to the static curve. One band a temperature
(the band predicted nearest 4 GHz at 0.6 V) is also swept down, which gives S from the two
legs' opposite delta; the other legs take it scaled by (f/f_pair)^3, since a capacitance moves
f as f^3. The fit is linear least squares in the coefficients; the table is F at VTUNE.

Which bands are swept: bands 0, 16 and 31 first, from which 1/f^2, quadratic in the code through
them, predicts the bands in use (those reaching 3.9..4.1 GHz anywhere in 0.30..0.90 V, with one
neighbour each side); those are swept, and again any band the measured table adds to them. The
other bands come from a model affine in the code's bits, 1/f^2 = y_0(v) + sum_i bit_i y_i(v),
fitted at each vtune to the bands swept ("f_measured" marks which were; "f_fill_deviation" is
the fit's largest miss at a band swept).

The fine unit's step, at each temperature, and its share against its control level (27 C) come
from point runs of identical length (their start-up, which reads f some 0.07 % high at
1.45 ns, is common to both and cancels in the difference). The unit's ramp C(t) is its well
voltage against time, turned into a share of its step through that share (the control's RC is
microseconds, the tank nanoseconds).
"""

import numpy as np

from haglo import ngspice
from haglo.measure import MeasureError, crossings

# the table's grid: the model interpolates linearly between these points
VTUNE = tuple([0.22] + [round(0.25 + 0.025 * k, 3) for k in range(31)])
BANDS = 32
F_OUT = (3.9e9, 4.1e9)
REACH_V = (0.30, 0.90)          # the bands in use reach F_OUT somewhere in here
TARGET = 4.0e9
FINE_CODE = 7                   # the table's fine code, the bank's middle
LEVELS = (0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875)
RAMP_T = np.arange(0.0, 10.0e-6, 50e-9)
FIRST = (0, 16, 31)             # swept first, to predict the bands in use

# a leg: held at LEG_V[0] while the tank starts, then ramped to LEG_V[1] at LEG_RATE; its
# crossings after FIT_FROM_S (the tank settled to about 50 ppm) are counted, from KNOTS_V[0]
KNOTS_V = tuple(np.round(np.linspace(0.19, 1.03, 8), 3))   # F's B-spline, 0.12 V apart
SKNOTS_V = KNOTS_V                                          # S's hats
LEG_V = (0.14, 1.08)
LEG_RATE = 0.2e9                # V/s
FIT_FROM_S = 2.35e-9
LEG_HOLD_S = FIT_FROM_S - (KNOTS_V[0] - 0.025 - LEG_V[0]) / LEG_RATE
LEG_RAMP_S = (LEG_V[1] - LEG_V[0]) / LEG_RATE
RESIDUAL_MAX = 1e-4             # cycles rms: a leg's phase must fit its model this well
SPREAD_MIN = 0.01               # V: the pair's gate offsets must differ this much at each S knot
FILL_TOL = 2e-3                 # the code model must hold every band swept to 0.2 %
PASSES = 4


def codes(band):
    return {f"c{bit}": band >> bit & 1 for bit in range(5)}


# --- counting cycles on a leg ------------------------------------------------------------

def _cumulative(t, y):
    """int_t0^t y dtau at every point of t (trapezoids over the simulator's uneven steps)."""
    return np.concatenate([[0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))])


def cycle_mean(t, x, edges):
    """x averaged over one cycle centred at each point of t (the cycle's length from the edges;
    the window cut at the run's ends)."""
    if edges.size < 3:
        raise MeasureError("fewer than two whole cycles")
    period = np.interp(t, 0.5 * (edges[1:] + edges[:-1]), np.diff(edges))
    a, b = np.maximum(t - period / 2, t[0]), np.minimum(t + period / 2, t[-1])
    total = _cumulative(t, x)
    return (np.interp(b, t, total) - np.interp(a, t, total)) / (b - a)


def bspline(v, knots):
    """The cubic B-spline basis on knots at v (clamped ends), [len(v), len(knots) + 2]."""
    from scipy.interpolate import BSpline
    knots = np.asarray(knots, dtype=float)
    t = np.concatenate([[knots[0]] * 3, knots, [knots[-1]] * 3])
    return BSpline.design_matrix(np.clip(v, knots[0], knots[-1]), t, 3).toarray()


def hats(v, knots):
    """The piecewise-linear basis on knots at v, [len(v), len(knots)], held flat beyond."""
    v = np.clip(np.asarray(v, dtype=float), knots[0], knots[-1])
    return np.stack([np.interp(v, knots, np.eye(len(knots))[k]) for k in range(len(knots))], axis=1)


class Leg:
    """One sweep's waveforms: time, the tank's differential voltage, vtune, the section-B gates'
    mean and their bias; from the crossings after FIT_FROM_S, the half cycles counted."""

    def __init__(self, t, vd, vtune, gate, vb, tankp=None, fit_from_s=FIT_FROM_S):
        t = np.asarray(t, dtype=float)
        arrays = [np.asarray(x, dtype=float) for x in (vd, vtune, gate, vb)]
        if t.ndim != 1 or t.size < 100 or any(x.shape != t.shape for x in arrays):
            raise MeasureError("a leg needs its time and four waveforms of the same length")
        if not all(np.all(np.isfinite(x)) for x in [t, *arrays]) or np.any(np.diff(t) <= 0):
            raise MeasureError("a leg's waveform is not finite or its time does not increase")
        vd, vtune, gate, vb = arrays
        rise = crossings(t, vd, 0.0, "rise")
        fall = crossings(t, vd, 0.0, "fall")
        self.t = t
        self.v = cycle_mean(t, vtune, rise)
        self.delta = cycle_mean(t, gate, rise) - vb[0]
        c = np.concatenate([rise, fall])
        kind = np.concatenate([np.zeros(rise.size), np.ones(fall.size)])
        order = np.argsort(c)
        c, kind = c[order], kind[order]
        if np.any(np.diff(kind) == 0):
            raise MeasureError("the tank's rising and falling crossings do not alternate")
        used = c >= fit_from_s
        self.c, self.fall = c[used], kind[used]
        self.n = np.arange(c.size)[used] / 2.0
        if self.c.size < 20:
            raise MeasureError(f"{self.c.size} tank crossings after {fit_from_s * 1e9:g} ns")
        self.rise = rise
        self.tankp = None if tankp is None else np.asarray(tankp, dtype=float)

    def span(self):
        v = np.interp(self.c, self.t, self.v)
        return float(v.min()), float(v.max())

    def amplitude(self, knots=KNOTS_V):
        """The single-ended peak of each cycle against the cycle's vtune, as B-spline
        coefficients on knots (least squares)."""
        if self.tankp is None:
            raise MeasureError("the leg has no single-ended tank waveform")
        edges = self.rise[self.rise >= self.c[0]]
        k = np.searchsorted(self.t, edges)
        peaks = np.array([self.tankp[a:b].max() for a, b in zip(k[:-1], k[1:])])
        v = np.interp(0.5 * (edges[1:] + edges[:-1]), self.t, self.v)
        inside = (v >= knots[0]) & (v <= knots[-1])
        coef, *_ = np.linalg.lstsq(bspline(v[inside], knots), peaks[inside], rcond=None)
        return coef


def read_leg(path):
    """A leg written by bench/blocks_vco.sp."""
    data = ngspice.read_raw(path)
    names = ("time", "vd", "v(vtune)", "gate", "v(xvco.vb)", "v(tankp)")
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"{path}: lacks {', '.join(missing)}")
    return Leg(data["time"], data["vd"], data["v(vtune)"], data["gate"], data["v(xvco.vb)"],
               data["v(tankp)"])


def _sorted(v, x):
    order = np.argsort(v)
    return v[order], x[order]


def fit_legs(legs, slopes=None, knots=KNOTS_V, sknots=SKNOTS_V, check=True):
    """F (B-spline coefficients on knots) from the legs' counted cycles. slopes: one array a leg,
    S(v(t)) on the leg's time points (Hz/V), known; None: S fitted as hats on sknots, shared by
    the legs (which then need opposite gate offsets). Returns (F coefficients, S on sknots or
    None, rms phase residual in cycles); with check, a residual over RESIDUAL_MAX fails (a first
    guess, to be refitted, is not checked)."""
    rows, rhs, nf = [], [], len(knots) + 2
    ns = 0 if slopes is not None else len(sknots)
    if slopes is None:
        offsets_at = np.array([np.interp(sknots, *_sorted(leg.v, leg.delta)) for leg in legs])
        spread = offsets_at.max(axis=0) - offsets_at.min(axis=0)
        if np.min(spread) < SPREAD_MIN:
            raise MeasureError(f"the legs' gate offsets differ by {np.min(spread) * 1e3:.1f} mV at "
                               f"{sknots[int(np.argmin(spread))]} V: too little to give their slope")
    for i, leg in enumerate(legs):
        lo, hi = leg.span()
        # the first counted crossing can come half a period after FIT_FROM_S (0.15 ns, 29 mV of
        # ramp at the lowest band of the slow corner), so the leg may start a few mV above the
        # first knot, below the table's first point (0.22 V)
        if lo > knots[0] + 5e-3 or hi < knots[-1] - 1e-3:
            raise MeasureError(f"a leg spans vtune {lo:.3f} .. {hi:.3f} V, not {knots[0]} .. {knots[-1]} V")
        # the crossings whose vtune lies on the knots; the integrals run from the first of them
        vc = np.interp(leg.c, leg.t, leg.v)
        take = (vc >= knots[0]) & (vc <= knots[-1])
        c = leg.c[take]
        if c.size < 2 * nf:
            raise MeasureError(f"a leg holds {c.size} tank crossings on the knots, fewer than twice "
                               f"the curve's {nf} coefficients")

        def integral(x):
            cumulative = np.interp(c, leg.t, _cumulative(leg.t, x))
            return cumulative - cumulative[0]

        base = bspline(leg.v, knots)
        a = np.stack([integral(base[:, k]) for k in range(nf)], axis=1)
        y = leg.n[take] - leg.n[take][0]
        if slopes is None:
            sb = hats(leg.v, sknots) * leg.delta[:, None]
            b = np.stack([integral(sb[:, k]) for k in range(ns)], axis=1)
        else:
            b = np.zeros((c.size, 0))
            y = y - integral(np.asarray(slopes[i]) * leg.delta)
        offsets = np.zeros((c.size, 2 * len(legs)))
        offsets[:, 2 * i] = 1.0
        offsets[:, 2 * i + 1] = leg.fall[take]
        rows.append(np.concatenate([a * 1e9, b * 1e9, offsets], axis=1))
        rhs.append(y)
    m, y = np.concatenate(rows), np.concatenate(rhs)
    x, *_ = np.linalg.lstsq(m, y, rcond=None)
    residual = float(np.sqrt(np.mean((y - m @ x) ** 2)))
    if not np.isfinite(residual) or (check and residual > RESIDUAL_MAX):
        raise MeasureError(f"the legs' phase misses its model by {residual:.2e} cycles rms")
    coef = x[:nf] * 1e9
    slope = None if slopes is not None else x[nf:nf + ns] * 1e9
    return coef, slope, residual


def curve(coef, v, knots=KNOTS_V):
    return bspline(np.asarray(v, dtype=float), knots) @ coef


def scaled_slopes(leg, slope_pair, coef_pair, coef, sknots=SKNOTS_V, knots=KNOTS_V):
    """The pair's S at the leg's vtune, scaled by (f/f_pair)^3."""
    ratio = curve(coef, leg.v, knots) / curve(coef_pair, leg.v, knots)
    return np.interp(np.clip(leg.v, sknots[0], sknots[-1]), sknots, slope_pair) * ratio ** 3


def fit_band(leg, slope_pair, coef_pair):
    """A band's F from its up leg and the pair's S (scaled by the band's own f, found first with
    the pair's f)."""
    coef = coef_pair
    for check in (False, True):
        coef, _, residual = fit_legs([leg], [scaled_slopes(leg, slope_pair, coef_pair, coef)], check=check)
    return coef, residual


# --- which bands ---------------------------------------------------------------------------

def code_nearest(target, code_a, f_a, code_b, f_b):
    """The coarse code that puts f nearest target, from f at two codes: 1/f^2 is linear in a binary
    cmim bank's code, and the code is rounded there; clipped to 0..31 (the callers check it with a
    run in that band)."""
    x_a, x_b = f_a ** -2, f_b ** -2
    if (x_b - x_a) * (code_b - code_a) <= 0:
        raise MeasureError("the VCO does not fall in frequency with the coarse code")
    return int(min(max(round(code_a + (target ** -2 - x_a) / (x_b - x_a) * (code_b - code_a)), 0), BANDS - 1))


def reaching(f_at_lo, f_at_hi, f_out=F_OUT):
    """Bands whose f between vtune REACH_V (f_at_lo at the lower vtune, f_at_hi at the upper)
    reaches f_out, with one neighbour each side; every band when none does."""
    reach = [b for b in range(len(f_at_lo)) if f_at_lo[b] >= f_out[0] and f_at_hi[b] <= f_out[1]]
    if not reach:
        return list(range(len(f_at_lo)))
    return list(range(max(min(reach) - 1, 0), min(max(reach) + 1, len(f_at_lo) - 1) + 1))


def bits(bands):
    return np.array([[1.0] + [b >> i & 1 for i in range(5)] for b in bands])


def code_model(f, swept, bands=BANDS):
    """1/f^2 affine in the code's bits at each vtune, fitted to the bands swept: f[band][v] of
    every band, and the largest relative miss at a band swept."""
    swept = sorted(swept)
    f = np.asarray(f, dtype=float)
    y = 1.0 / f[swept] ** 2
    coef, *_ = np.linalg.lstsq(bits(swept), y, rcond=None)
    model = 1.0 / np.sqrt(bits(range(bands)) @ coef)
    deviation = float(np.max(np.abs(model[swept] / f[swept] - 1.0)))
    return model, deviation


def predict(first):
    """f[band][v] of every band from a few bands' f (dict band: f on VTUNE), with 1/f^2 quadratic
    in the code through them: enough to choose the bands to sweep."""
    bands = sorted(first)
    y = np.array([1.0 / np.asarray(first[b]) ** 2 for b in bands])
    degree = min(2, len(bands) - 1)
    coef = np.polyfit(np.array(bands, dtype=float), y, degree)
    return 1.0 / np.sqrt(np.array([np.polyval(coef[:, j], np.arange(BANDS)) for j in range(y.shape[1])]).T)


# --- the runs ------------------------------------------------------------------------------

def run_legs(ctx, temp, tag, up, down=()):
    """Run bench/blocks_vco.sp's legs: up legs for the bands in up, down legs for those in down."""
    params = {"fine": FINE_CODE, "tag": tag, "upmask": sum(1 << b for b in up),
              "dnmask": sum(1 << b for b in down), "va": LEG_V[0], "vb": LEG_V[1],
              "thold": f"{LEG_HOLD_S:.6g}", "tramp": f"{LEG_RAMP_S:.6g}"}
    legs = {(b, d): ctx.folder / f"vco_sweep_{tag}_b{b}_d{d}.raw" for b in up for d in (0,)}
    legs.update({(b, 1): ctx.folder / f"vco_sweep_{tag}_b{b}_d1.raw" for b in down})
    for path in legs.values():
        path.unlink(missing_ok=True)
    run = ctx.run("bench/blocks_vco.sp", f"vco_sweep_{tag}", temp, params)
    missing = [f"b{b}_d{d}" for (b, d) in legs if run.values.get(f"leg_b{b}_d{d}") != 1.0]
    if missing:
        raise MeasureError(f"the sweeps at {temp:g} C did not report legs {', '.join(missing)}")
    return {key: read_leg(path) for key, path in legs.items()}


def table(ctx, temp, index):
    """The tuning table at temp: f and the single-ended peak [band][VTUNE], which bands were
    swept, the code model's deviation, and S on SKNOTS_V (with its pair's band)."""
    grid = np.array(VTUNE)
    legs = run_legs(ctx, temp, 100 * index, FIRST)
    rough = {b: curve(fit_legs([legs[b, 0]], [np.zeros_like(legs[b, 0].t)], check=False)[0], grid)
             for b in FIRST}
    guess = predict(rough)
    lo, hi = (VTUNE.index(v) for v in REACH_V)
    want = reaching(guess[:, lo], guess[:, hi])
    pair = int(np.argmin(np.abs(guess[:, VTUNE.index(0.60)] - TARGET)))
    more = sorted(set(want) | {pair})
    legs.update(run_legs(ctx, temp, 100 * index + 1, [b for b in more if b not in FIRST], [pair]))

    # S from the pair, then every band's F with S carried over
    coef_pair, slope, _ = fit_legs([legs[pair, 0], legs[pair, 1]])
    coef, f = {pair: coef_pair}, {pair: curve(coef_pair, grid)}

    def fit_new():
        for (b, d), leg in legs.items():
            if d == 0 and b not in coef:
                coef[b], _ = fit_band(leg, slope, coef_pair)
                f[b] = curve(coef[b], grid)

    fit_new()
    for attempt in range(PASSES):
        table_f, deviation = code_model(np.array([f.get(b, f[pair]) for b in range(BANDS)]), f)
        for b in f:
            table_f[b] = f[b]
        need = [b for b in reaching(table_f[:, lo], table_f[:, hi]) if b not in f]
        if not need:
            break
        if attempt == PASSES - 1:
            raise MeasureError(f"at {temp:g} C the bands in use were not closed in {PASSES} passes")
        legs.update(run_legs(ctx, temp, 100 * index + 2 + attempt, need))
        fit_new()
    if deviation > FILL_TOL:
        raise MeasureError(f"at {temp:g} C the code model misses a band swept by {deviation:.2%}")
    if np.any(np.diff(table_f, axis=0) >= 0):
        raise MeasureError(f"at {temp:g} C f does not fall with the coarse code at every vtune")
    measured = np.zeros(table_f.shape, dtype=bool)
    measured[sorted(f)] = True

    # the peak a side: the up legs', moved by the pair's mean of its two legs (the envelope lags)
    amp_pair = [curve(legs[pair, d].amplitude(), grid) for d in (0, 1)]
    lag = 0.5 * (amp_pair[0] + amp_pair[1]) - amp_pair[0]
    swept = sorted(f)
    amp_swept = np.array([curve(legs[b, 0].amplitude(), grid) + lag for b in swept])
    amp = np.array([[np.interp(b, swept, amp_swept[:, j]) for j in range(grid.size)] for b in range(BANDS)])
    return table_f, amp, measured, deviation, slope, pair


def point(ctx, temp, name, band, fine, fx=0.0, vt=0.6):
    params = {"vt": vt, "fine": fine, "fx": fx, **codes(band)}
    return ctx.run("bench/blocks_vco_point.sp", name, temp, params).values


def measure(ctx):
    """The "vco" section of the parameter set. Beyond the contract's keys: kvco_hz_per_v
    [T][band][vtune point] = -df/dvtune (positive: f falls as vtune rises), tank_coeff_hz_per_c,
    band_4g [T] (the band nearest 4 GHz at vtune 0.6, where the fine unit and amplitude are
    read), amplitude_table_v [T][band][vtune point], fine_ramp_10_90_s (27 C), fine_share_levels
    and fine_share (the unit's share against its control level, 27 C), f_measured
    [T][band][vtune point] (true where the band was swept; the others come from the code model),
    f_fill_deviation [T] (the code model's largest relative miss at a band swept),
    gate_slope_hz_per_v [T][SKNOTS_V point] with gate_slope_v and gate_slope_band [T] (S, the
    sweep's correction for the section-B gates, and the band it was measured in). The range rows
    (f_low_hz, f_high_hz, overlap_min) need the window's thresholds: bench blocks adds them."""
    temps = list(ctx.temps)
    mid = VTUNE.index(0.60)

    def table_at(i):
        temp = temps[i]
        ctx.log(f"vco: tuning sweeps at {temp:g} C, fine code {FINE_CODE}")
        found = table(ctx, temp, i)
        ctx.log(f"vco: {int(found[2][:, 0].sum())} bands swept at {temp:g} C, "
                f"code model within {found[3]:.1e}")
        return found

    # the temperatures' sweeps side by side
    f_all, pk_all, measured_all, deviation_all, slope_all, pair_all = map(
        list, zip(*ctx.map(table_at, range(len(temps)))))
    f_arr = np.array(f_all)
    bands4g = [int(np.argmin(np.abs(f[:, mid] - TARGET))) for f in f_all]
    iref = temps.index(27.0) if 27.0 in temps else 0
    tref, band27 = temps[iref], bands4g[iref]

    # the point runs side by side: one fine unit's step in the band nearest 4 GHz at vtune 0.6
    # (units 7 and 8 in, runs alike) at each temperature, the unit's control at each level (27 C),
    # and the unit's ramp
    ctx.log(f"vco: fine unit steps, its share against its control and its ramp at {tref:g} C")
    steps = [lambda temp=temp, b=band, code=code: point(ctx, temp, f"vco_fine{code}_{temp:g}", b, code)
             for temp, band in zip(temps, bands4g) for code in (FINE_CODE, FINE_CODE + 1)]
    levels_run = [lambda x=x: point(ctx, tref, f"vco_level_{round(x * 1000):03d}", band27, FINE_CODE, fx=x)
                  for x in LEVELS]

    def ramp_run():
        return ctx.run("bench/blocks_vco_unit.sp", f"vco_unit_{tref:g}", tref, raw=True)

    done = ctx.each(*steps, *levels_run, ramp_run)
    unit, unit_f, amp = [], [], []
    for i, temp in enumerate(temps):
        at7, at8 = done[2 * i], done[2 * i + 1]
        if at7["f_hz"] - at8["f_hz"] <= 0:
            raise MeasureError(f"the fine unit does not lower f at {temp:g} C")
        unit.append(float(at7["f_hz"] - at8["f_hz"]))
        unit_f.append(float(at7["f_hz"]))
        amp.append(float(at7["vpk_v"]))
    at_level = [found["f_hz"] for found in done[2 * len(temps):-1]]
    unit_run = done[-1]

    # tank coefficient: the 27 C band at vtune 0.6 and fine code 7, from the tables
    coeff = None
    if len(temps) > 1:
        coeff = (f_arr[-1, band27, mid] - f_arr[0, band27, mid]) / (temps[-1] - temps[0])

    # share of the unit's step against its control level (27 C, unit 7 over code 7)
    f0, f1 = unit_f[iref], unit_f[iref] - unit[iref]
    shares = [0.0]
    for fx in at_level:
        shares.append((f0 - fx) / (f0 - f1))
    shares.append(1.0)
    levels = np.array([0.0, *LEVELS, 1.0])
    shares = np.maximum.accumulate(np.clip(shares, 0.0, 1.0))

    # the unit's well against time after its control rises, turned into a share of its step
    t, w = unit_run.raw["time"], unit_run.raw["v(w)"]
    t_switch = 10e-9
    share_t = np.interp(np.interp(RAMP_T + t_switch, t, w) / ctx.vdd, levels, shares)
    t10 = np.interp(0.1, share_t, RAMP_T)
    t90 = np.interp(0.9, share_t, RAMP_T)
    if share_t[-1] < 0.95:
        raise MeasureError("the fine unit's ramp did not reach 95 % of its step in 10 us")

    kvco = -np.gradient(f_arr, np.array(VTUNE), axis=2)
    return {
        "vtune_v": list(VTUNE),
        "fine_code": [FINE_CODE] * len(temps),
        "f_hz": f_arr.tolist(),
        "fine_unit_hz": unit,
        "fine_unit_f_hz": unit_f,
        "fine_ramp_t_s": RAMP_T.tolist(),
        "fine_ramp_share": share_t.tolist(),
        "amplitude_v": amp,
        "kvco_hz_per_v": kvco.tolist(),
        **({} if coeff is None else {"tank_coeff_hz_per_c": float(coeff)}),
        "band_4g": bands4g,
        "amplitude_table_v": np.array(pk_all).tolist(),
        "fine_ramp_10_90_s": float(t90 - t10),
        "fine_share_levels": levels.tolist(),
        "fine_share": shares.tolist(),
        "f_measured": np.array(measured_all).tolist(),
        "f_fill_deviation": deviation_all,
        "gate_slope_v": list(SKNOTS_V),
        "gate_slope_hz_per_v": np.array(slope_all).tolist(),
        "gate_slope_band": pair_all,
    }
