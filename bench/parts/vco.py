"""VCO figures of bench `blocks`: the band table, the fine unit and its ramp, the tank coefficient.

Every deck holds the VCO on its coil with its real loads (vco_buf with cml_div2 behind it, the
sspd's sampler and dummy) and the real bias block, at the corner's process and supply:

    bench/blocks_vco.sp        f of a kicked VCO for each coarse code at each vtune point, one
                               transient of 1.45 ns a point from its own operating point (codes
                               switched inside one run take about 100 ns to settle: the bank's
                               bottom plates move through their 120 kohm pull-ups)
    bench/blocks_vco_point.sp  the same at one setting, with one fine unit's control at a level
    bench/blocks_vco_unit.sp   one fine unit switching in, on the coil, at ns steps

At each temperature the fine code is its class's (15 at -40 C, 7 at 27 C, 0 at 125 C), as band
search presets it. The unit's ramp C(t) is its well voltage against time, turned into a share
of its step through the share the running VCO shows with the unit's control held at levels
between 0 and vdd (the control's RC is microseconds, the tank nanoseconds, so the share follows
the well voltage).
"""

import numpy as np

from haglo.measure import MeasureError

VTUNE = (0.25, 0.42, 0.60, 0.78, 0.95)  # the points of bench/blocks_vco.sp's table
BANDS = 32
CLASS_CODE = {-40.0: 15, 27.0: 7, 125.0: 0}
LEVELS = (0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875)
TARGET = 4.0e9
RAMP_T = np.arange(0.0, 10.0e-6, 50e-9)


def codes(band):
    return {f"c{bit}": band >> bit & 1 for bit in range(5)}


def table(ctx, temp, fine):
    """f and single-ended peak of every band at every vtune point: [band][vtune]."""
    run = ctx.run("bench/blocks_vco.sp", f"vco_table_{temp:g}", temp, {"fine": fine})
    f = np.zeros((BANDS, len(VTUNE)))
    pk = np.zeros_like(f)
    for j, v in enumerate(VTUNE):
        for b in range(BANDS):
            key = f"b{b}_v{round(v * 100):02d}"
            if f"fhz_{key}" not in run.values:
                raise MeasureError(f"band table at {temp:g} C lacks fhz_{key}")
            f[b, j] = run.values[f"fhz_{key}"]
            pk[b, j] = run.values[f"vpk_{key}"]
    if np.any(np.diff(f, axis=0) >= 0):
        raise MeasureError(f"at {temp:g} C f does not fall with the coarse code at every vtune")
    return f, pk


def point(ctx, temp, name, band, fine, fx=0.0, vt=0.6):
    params = {"vt": vt, "fine": fine, "fx": fx, **codes(band)}
    return ctx.run("bench/blocks_vco_point.sp", name, temp, params).values


def measure(ctx):
    """The "vco" section of the parameter set. Beyond the contract's keys: f_low_hz, f_high_hz,
    overlap_min (the range rows), kvco_hz_per_v [T][band][vtune point] = -df/dvtune (positive:
    f falls as vtune rises), tank_coeff_hz_per_c, band_4g [T] (the band nearest 4 GHz at vtune
    0.6, where the fine unit and amplitude are read), amplitude_table_v [T][band][vtune point],
    fine_ramp_10_90_s (27 C), fine_share_levels and fine_share (the unit's share against its
    control level, 27 C)."""
    temps = list(ctx.temps)
    mid = VTUNE.index(0.60)
    f_all, pk_all, fine_code, unit, unit_f, amp, bands4g = [], [], [], [], [], [], []

    # band table at each temperature, with its class's fine code
    for temp in temps:
        fine = CLASS_CODE[temp]
        ctx.log(f"vco: band table at {temp:g} C, fine code {fine}")
        f, pk = table(ctx, temp, fine)
        f_all.append(f)
        pk_all.append(pk)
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
    f_low = float(np.max(f_arr[:, BANDS - 1, -1]))
    f_high = float(np.min(f_arr[:, 0, 0]))
    step = f_arr[:, :-1, mid] - f_arr[:, 1:, mid]
    overlap = (f_arr[:, 1:, 0] - f_arr[:, :-1, -1]) / step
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
    }
