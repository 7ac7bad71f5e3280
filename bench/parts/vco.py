"""VCO figures of bench `blocks`: the band table, the fine unit and its ramp, the tank coefficient.

Every deck holds the VCO on its coil with its real loads (vco_buf with cml_div2 behind it, the
sspd's sampler and dummy) and the real bias block, at the corner's process and supply:

    bench/blocks_vco.sp        f of a kicked VCO for each coarse code at each vtune point, one
                               transient of 1.45 ns a point from its own operating point (codes
                               switched inside one run take about 100 ns to settle: the bank's
                               bottom plates move through their 120 kohm pull-ups); a run ends
                               2.6 periods of the band above past 0.65 ns, or at 1.45 ns near
                               4 GHz at 0.6 V, where the amplitude is read
    bench/blocks_vco_point.sp  the same at one setting, with one fine unit's control at a level
    bench/blocks_vco_unit.sp   one fine unit switching in, on the coil, at ns steps

The table is run in two passes at each temperature. Every band is run at 0.25, 0.6 and 0.95 V,
the points of the range and overlap rows. The inner points, 0.42 and 0.78 V, are run in the
bands whose tuning on either side of the point can reach the output range (with 10 MHz of
margin), and in their neighbours: the bands in use, whose segments give the loop's gain. In the
other bands an inner point comes from its varactor's share of the tuning between the points
beside it, in 1/f^2 (the tank's capacitance): the mean share of the bands run there. The points
beyond the window, 0.22 and 1.00 V, are run in the bands in use too: the comparators' edges
follow the supply (V_hi up to 0.9975 V at 1.26 V, V_lo down to 0.2375 V at 1.14 V), and the
loop tracks up to them; the varactor flattens there, so the step beyond an edge is kept short. In the other bands they come from the varactor's share of the step beyond
the window's edge, against the segment inside it, in the same way. "f_measured" marks which
entries were run.

At each temperature the fine code is its class's (15 at -40 C, 7 at 27 C, 0 at 125 C), as band
search presets it. The unit's ramp C(t) is its well voltage against time, turned into a share
of its step through the share the running VCO shows with the unit's control held at levels
between 0 and vdd (the control's RC is microseconds, the tank nanoseconds, so the share follows
the well voltage).
"""

import numpy as np

from haglo.measure import MeasureError

VTUNE = (0.22, 0.25, 0.42, 0.60, 0.78, 0.95, 1.00)  # the points of bench/blocks_vco.sp's table
OUTER = (1, 3, 5)  # run in every band
MID = 3
INNER = (2, 4)  # run in the bands in use, filled elsewhere
BEYOND = {0: (1, 2), 6: (5, 4)}  # run in the bands in use; filled elsewhere from (edge, inside)
LOW, HIGH = VTUNE.index(0.25), VTUNE.index(0.95)  # the window's edges: the range rows
BANDS = 32
F_OUT = (3.9e9, 4.1e9)
MARGIN = 10e6
FILL_TOL = 2e-3  # the share model must hold every inner point run to 0.2 %
CLASS_CODE = {-40.0: 15, 27.0: 7, 125.0: 0}
LEVELS = (0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875)
TARGET = 4.0e9
AMPLITUDE_END_S = 1.45e-9  # the amplitude's window, 0.65 ns to this end
RAMP_T = np.arange(0.0, 10.0e-6, 50e-9)


def codes(band):
    return {f"c{bit}": band >> bit & 1 for bit in range(5)}


def key(v):
    return f"{round(v * 100):02d}"


def run_table(ctx, name, temp, fine, ranges):
    """Run bench/blocks_vco.sp over ranges {vtune index: (first band, last band)}; returns the
    printed f and peak as {(band, vtune index): value}."""
    params = {"fine": fine}
    for j, v in enumerate(VTUNE):
        lo, hi = ranges.get(j, (1, 0))
        params[f"lo{key(v)}"], params[f"hi{key(v)}"] = lo, hi
    run = ctx.run("bench/blocks_vco.sp", name, temp, params)
    f, pk, end = {}, {}, {}
    for j, (lo, hi) in ranges.items():
        for b in range(lo, hi + 1):
            point_key = f"b{b}_v{key(VTUNE[j])}"
            names = [f"{figure}_{point_key}" for figure in ("fhz", "vpk", "tend")]
            missing = [name for name in names if name not in run.values]
            if missing:
                raise MeasureError(f"band table at {temp:g} C lacks {', '.join(missing)}")
            f[b, j], pk[b, j], end[b, j] = (run.values[name] for name in names)
    return f, pk, end


def bands_in_use(f_before, f_after, f_out=F_OUT, margin=MARGIN):
    """(first, last) band whose f between the outer points beside an inner point (f_before at the
    lower vtune, f_after at the higher) can reach the output range, with one neighbour each side;
    every band when none can, so that the table stays whole for the range rows."""
    reach = [b for b in range(len(f_before))
             if f_before[b] >= f_out[0] - margin and f_after[b] <= f_out[1] + margin]
    if not reach:
        return 0, len(f_before) - 1
    return max(min(reach) - 1, 0), min(max(reach) + 1, len(f_before) - 1)


def fill_inner(f, measured, j):
    """Fill vtune point j where it was not run, from the mean share s of the bands run there:
    1/f_j^2 = 1/f_(j-1)^2 + s (1/f_(j+1)^2 - 1/f_(j-1)^2). Returns the filled column and the
    largest relative deviation of the bands run from that share."""
    run = np.asarray(measured)[:, j]
    if not run.any():
        raise MeasureError(f"no band was run at {VTUNE[j]} V to give the varactor's share")
    f = np.asarray(f, dtype=float)
    y = 1.0 / np.where(np.asarray(measured), f, 1.0) ** 2
    share = (y[:, j] - y[:, j - 1]) / (y[:, j + 1] - y[:, j - 1])
    model = 1.0 / np.sqrt(y[:, j - 1] + share[run].mean() * (y[:, j + 1] - y[:, j - 1]))
    deviation = float(np.max(np.abs(model[run] / f[run, j] - 1.0)))
    return np.where(run, f[:, j], model), deviation


def fill_beyond(f, measured, j, edge, inside):
    """Fill vtune point j beyond the window where it was not run, from the mean share s of the
    bands run there: 1/f_j^2 = 1/f_edge^2 + s (1/f_edge^2 - 1/f_inside^2). Returns the filled
    column and the largest relative deviation of the bands run from that share."""
    run = np.asarray(measured)[:, j]
    if not run.any():
        raise MeasureError(f"no band was run at {VTUNE[j]} V to give the varactor's share")
    f = np.asarray(f, dtype=float)
    y = 1.0 / np.where(np.asarray(measured)[:, j], f[:, j], 1.0) ** 2
    ye, yi = 1.0 / f[:, edge] ** 2, 1.0 / f[:, inside] ** 2
    share = (y - ye) / (ye - yi)
    model = 1.0 / np.sqrt(ye + share[run].mean() * (ye - yi))
    deviation = float(np.max(np.abs(model[run] / f[run, j] - 1.0)))
    return np.where(run, f[:, j], model), deviation


def table(ctx, temp, fine):
    """f, single-ended peak, which entries were run, and the fill's deviation: [band][vtune]."""
    f = np.zeros((BANDS, len(VTUNE)))
    pk = np.zeros_like(f)
    measured = np.zeros(f.shape, dtype=bool)

    # every band at the outer points
    got_f, got_pk, end = run_table(ctx, f"vco_table_{temp:g}", temp, fine, {j: (0, BANDS - 1) for j in OUTER})
    band = int(np.argmin([abs(got_f[b, MID] - TARGET) for b in range(BANDS)]))
    if end[band, MID] < AMPLITUDE_END_S:
        raise MeasureError(f"at {temp:g} C the run of band {band} at 0.6 V, where the amplitude is read, "
                           f"ended at {end[band, MID] * 1e9:.2f} ns")

    # the bands in use at the inner points
    for (b, j), value in got_f.items():
        f[b, j], pk[b, j], measured[b, j] = value, got_pk[b, j], True
    ranges = {j: bands_in_use(f[:, j - 1], f[:, j + 1]) for j in INNER}
    in_use = (min(lo for lo, _ in ranges.values()), max(hi for _, hi in ranges.values()))
    ranges.update({j: in_use for j in BEYOND})
    got_f, got_pk, _ = run_table(ctx, f"vco_inner_{temp:g}", temp, fine, ranges)
    for (b, j), value in got_f.items():
        f[b, j], pk[b, j], measured[b, j] = value, got_pk[b, j], True

    # the other bands' inner points from the varactor's share
    deviation = 0.0
    for j in INNER:
        f[:, j], dev = fill_inner(f, measured, j)
        deviation = max(deviation, dev)
        if dev > FILL_TOL:
            raise MeasureError(f"at {temp:g} C the varactor's share misses a band run at {VTUNE[j]} V "
                               f"by {dev:.2%}")
        w = (VTUNE[j] - VTUNE[j - 1]) / (VTUNE[j + 1] - VTUNE[j - 1])
        pk[:, j] = np.where(measured[:, j], pk[:, j], (1 - w) * pk[:, j - 1] + w * pk[:, j + 1])
    # the points beyond the window, from the varactor's share beyond its edges
    for j, (edge, inside) in BEYOND.items():
        f[:, j], dev = fill_beyond(f, measured, j, edge, inside)
        deviation = max(deviation, dev)
        if dev > FILL_TOL:
            raise MeasureError(f"at {temp:g} C the varactor's share misses a band run at {VTUNE[j]} V "
                               f"by {dev:.2%}")
        pk[:, j] = np.where(measured[:, j], pk[:, j], pk[:, edge])
    if np.any(np.diff(f, axis=0) >= 0):
        raise MeasureError(f"at {temp:g} C f does not fall with the coarse code at every vtune")
    return f, pk, measured, deviation


def point(ctx, temp, name, band, fine, fx=0.0, vt=0.6):
    params = {"vt": vt, "fine": fine, "fx": fx, **codes(band)}
    return ctx.run("bench/blocks_vco_point.sp", name, temp, params).values


def measure(ctx):
    """The "vco" section of the parameter set. Beyond the contract's keys: f_low_hz, f_high_hz,
    overlap_min (the range rows), kvco_hz_per_v [T][band][vtune point] = -df/dvtune (positive:
    f falls as vtune rises), tank_coeff_hz_per_c, band_4g [T] (the band nearest 4 GHz at vtune
    0.6, where the fine unit and amplitude are read), amplitude_table_v [T][band][vtune point],
    fine_ramp_10_90_s (27 C), fine_share_levels and fine_share (the unit's share against its
    control level, 27 C), f_measured [T][band][vtune point] (true where the table was run;
    amplitude_table_v is interpolated in vtune where it was not) and f_fill_deviation [T] (the
    largest relative miss of the share model at the inner points run)."""
    temps = list(ctx.temps)
    mid = VTUNE.index(0.60)
    f_all, pk_all, fine_code, unit, unit_f, amp, bands4g = [], [], [], [], [], [], []
    measured_all, deviation_all = [], []

    # band table at each temperature, with its class's fine code
    for temp in temps:
        fine = CLASS_CODE[temp]
        ctx.log(f"vco: band table at {temp:g} C, fine code {fine}")
        f, pk, measured, deviation = table(ctx, temp, fine)
        f_all.append(f)
        pk_all.append(pk)
        measured_all.append(measured)
        deviation_all.append(deviation)
        fine_code.append(fine)
        band = int(np.argmin(np.abs(f[:, mid] - TARGET)))
        bands4g.append(band)
        amp.append(float(pk[band, mid]))

    # one fine unit's step in the band nearest 4 GHz at vtune 0.6, from the class code
    for i, temp in enumerate(temps):
        fine, band = fine_code[i], bands4g[i]
        f_class = f_all[i][band, mid]
        if fine == 15:
            other = point(ctx, temp, f"vco_fine_{temp:g}", band, 14)["f_hz"]
            step = other - f_class
        else:
            other = point(ctx, temp, f"vco_fine_{temp:g}", band, fine + 1)["f_hz"]
            step = f_class - other
        if step <= 0:
            raise MeasureError(f"the fine unit does not lower f at {temp:g} C")
        unit.append(float(step))
        unit_f.append(float(f_class))

    # tank coefficient: the 27 C band, vtune 0.6 and fine code 7 at -40 and 125 C (a run at
    # one temperature, bench loop's, has none)
    iref = temps.index(27.0) if 27.0 in temps else 0
    tref, band27 = temps[iref], bands4g[iref]
    coeff = None
    if len(temps) > 1:
        f_cold = point(ctx, temps[0], "vco_tc_cold", band27, 7)["f_hz"]
        f_hot = point(ctx, temps[-1], "vco_tc_hot", band27, 7)["f_hz"]
        coeff = (f_hot - f_cold) / (temps[-1] - temps[0])

    # share of the unit's step against its control level (27 C, unit 7 over code 7)
    f0 = point(ctx, tref, "vco_level_000", band27, 7)["f_hz"] if fine_code[iref] != 7 else f_all[iref][band27, mid]
    f1 = f0 - unit[iref]
    shares = [0.0]
    for x in LEVELS:
        fx = point(ctx, tref, f"vco_level_{round(x * 1000):03d}", band27, 7, fx=x)["f_hz"]
        shares.append((f0 - fx) / (f0 - f1))
    shares.append(1.0)
    levels = np.array([0.0, *LEVELS, 1.0])
    shares = np.maximum.accumulate(np.clip(shares, 0.0, 1.0))

    # the unit's well against time after its control rises, turned into a share of its step
    ctx.log(f"vco: fine unit ramp at {tref:g} C")
    unit_run = ctx.run("bench/blocks_vco_unit.sp", f"vco_unit_{tref:g}", tref, raw=True)
    t, w = unit_run.raw["time"], unit_run.raw["v(w)"]
    t_switch = 10e-9
    share_t = np.interp(np.interp(RAMP_T + t_switch, t, w) / ctx.vdd, levels, shares)
    t10 = np.interp(0.1, share_t, RAMP_T)
    t90 = np.interp(0.9, share_t, RAMP_T)
    if share_t[-1] < 0.95:
        raise MeasureError("the fine unit's ramp did not reach 95 % of its step in 10 us")

    # range rows: band 31 at the window's top, band 0 at its bottom; overlap of adjacent bands
    f_arr = np.array(f_all)
    f_low = float(np.max(f_arr[:, BANDS - 1, HIGH]))
    f_high = float(np.min(f_arr[:, 0, LOW]))
    step = f_arr[:, :-1, mid] - f_arr[:, 1:, mid]
    overlap = (f_arr[:, 1:, LOW] - f_arr[:, :-1, HIGH]) / step
    kvco = -np.gradient(f_arr, np.array(VTUNE), axis=2)

    return {
        "vtune_v": list(VTUNE),
        "fine_code": fine_code,
        "f_hz": f_arr.tolist(),
        "fine_unit_hz": unit,
        "fine_unit_f_hz": unit_f,
        "fine_ramp_t_s": RAMP_T.tolist(),
        "fine_ramp_share": share_t.tolist(),
        "amplitude_v": amp,
        "f_low_hz": f_low,
        "f_high_hz": f_high,
        "overlap_min": float(np.min(overlap)),
        "kvco_hz_per_v": kvco.tolist(),
        **({} if coeff is None else {"tank_coeff_hz_per_c": float(coeff)}),
        "band_4g": bands4g,
        "amplitude_table_v": np.array(pk_all).tolist(),
        "fine_ramp_10_90_s": float(t90 - t10),
        "fine_share_levels": levels.tolist(),
        "fine_share": shares.tolist(),
        "f_measured": np.array(measured_all).tolist(),
        "f_fill_deviation": deviation_all,
    }
