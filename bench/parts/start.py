"""The VCO's start after a wake, for bench `blocks`: tail current, frequency and amplitude against
time after `en` rises, at the corner's process and supply at each temperature.

bench/blocks_vco_start.sp holds the VCO on its coil with its real loads (vco_buf with cml_div2
behind it, the sspd's sampler and dummy) and the real bias block, as bench/blocks_vco_point.sp
does, in the band nearest 4 GHz at vtune 0.6 V (the VCO part's band_4g), fine code 7. It starts
from standby's operating point (en low), en rises at T_EN_S in 50 ps through 1 kohm, and the run
ends at T_STOP_S, at TMAX_S a step at most (trap: a step that stays fixed keeps the integration's
own frequency error common to every cycle, so that it cancels in df).

Definitions (t: time after en crosses vdd/2; vd = v(outp) - v(outn)):

    n(t)        the tank's cycles counted at vd's rising zero crossings (linear between them)
    f(t_k)      (n(t_k + W/2) - n(t_k - W/2)) / W, the mean frequency over a window W at t_k
    i(t_k)      the tail transistor's drain current, its mean over the same window
    a(t_k)      the mean over the window of each cycle's peak of v(outp)
    settled     the same over the run's last SETTLE_S (f_settled_hz, itail_settled_a,
                amp_settled_v)
    df_hz       f(t_k) - f_settled, on the grid T_GRID_S (a VCO that has not started by the first
                grid point fails the run)

The section "vco_start" (first axis temperature): t_s (the grid), df_hz, itail_a, amplitude_v,
amp_share (a / amp_settled), itail_share (i / itail_settled), f_settled_hz, itail_settled_a,
amp_settled_v, t_1pct_s (the first grid time from which the tail stays within 1 % of its settled
current), itail_share_at_pump (the share at T_PUMP_S, when the wake connects the pump),
idd_standby_a (the VCO's own supply current with en low: its bias diode and the varactors' bias
divider), itail_standby_a, vgate_standby_v and vgate_run_v (the tail's gate in standby and at the
running operating point), gate_pole_hz (the gate filter's pole, ib_vco to the tail's gate, the
VCO running), band.
"""

import numpy as np

from haglo import ngspice
from haglo.measure import MeasureError, crossings

T_EN_S = 10e-9
T_STOP_S = 120e-9           # 110 ns after en: the start is within 35 kHz of its settled f from 90 ns on at
                            # every corner; the model's wake moved under 0.01 ps against 160 ns
TMAX_S = 5e-12
WINDOW_S = 4e-9
SETTLE_S = 20e-9
T_GRID_S = tuple(np.round(np.arange(12e-9, 88e-9 + 1e-12, 2e-9), 12))
T_PUMP_S = 64e-9            # rtl PUMP_CYC = 4 clk_log cycles after en
VTUNE = 0.6
FINE = 7
WITHIN = 0.01


def _phase(edges, times):
    """Cycles counted at the rising edges, linear between them; times must lie inside."""
    k = np.searchsorted(edges, times, side="right") - 1
    if np.any(k < 0) or np.any(k >= edges.size - 1):
        raise MeasureError("a window lies outside the tank's counted cycles")
    return k + (times - edges[k]) / (edges[k + 1] - edges[k])


def _mean(t, x, a, b):
    """x's mean over [a, b] (trapezoids on the simulator's points)."""
    total = np.concatenate([[0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(t))])
    return (np.interp(b, t, total) - np.interp(a, t, total)) / (b - a)


def analyse(t, vd, tankp, itail, t_en, grid=T_GRID_S, window=WINDOW_S, settle=SETTLE_S):
    """The start's figures from one run: time t (s), vd and v(outp) (V), the tail's current (A),
    en's crossing t_en (s). Returns the per-run keys of the section (see the module)."""
    t = np.asarray(t, dtype=float)
    arrays = [np.asarray(x, dtype=float) for x in (vd, tankp, itail)]
    if t.ndim != 1 or t.size < 100 or any(x.shape != t.shape for x in arrays):
        raise MeasureError("the start needs its time and three waveforms of the same length")
    if not all(np.all(np.isfinite(x)) for x in [t, *arrays]) or np.any(np.diff(t) <= 0):
        raise MeasureError("a start waveform is not finite or its time does not increase")
    vd, tankp, itail = arrays
    t_en = float(t_en)
    grid = np.asarray(grid, dtype=float)
    if not t[0] < t_en < t[-1]:
        raise MeasureError("en's crossing lies outside the run")
    end = t[-1] - t_en
    if grid[-1] + window / 2 > end or settle >= end - grid[0]:
        raise MeasureError(f"the run ends {end * 1e9:.1f} ns after en: too short for the grid and the settled window")
    edges = crossings(t, vd, 0.0, "rise")
    edges = edges[edges > t_en]
    if edges.size < 20:
        raise MeasureError("the tank made fewer than 20 cycles after en")
    first = t_en + grid[0] - window / 2
    if edges[0] > first:
        raise MeasureError(f"the VCO had not started {(grid[0] - window / 2) * 1e9:.1f} ns after en")
    # each cycle's peak of v(outp), placed at the cycle's middle
    k = np.searchsorted(t, edges)
    peaks = np.array([tankp[a:b].max() for a, b in zip(k[:-1], k[1:])])
    mids = 0.5 * (edges[1:] + edges[:-1])

    def over(a, b):
        n = _phase(edges, np.array([a, b]))
        inside = (mids >= a) & (mids <= b)
        if not inside.any():
            raise MeasureError("a window holds no whole cycle")
        return (n[1] - n[0]) / (b - a), _mean(t, itail, a, b), float(peaks[inside].mean())

    last = edges[-2]
    f_set, i_set, a_set = over(last - settle, last)
    if not (f_set > 0 and i_set > 0 and a_set > 0):
        raise MeasureError("the settled frequency, tail current or amplitude is not positive")
    rows = np.array([over(t_en + g - window / 2, t_en + g + window / 2) for g in grid])
    f, i, a = rows[:, 0], rows[:, 1], rows[:, 2]
    share = i / i_set
    outside = np.nonzero(np.abs(share - 1.0) > WITHIN)[0]
    if outside.size and outside[-1] == grid.size - 1:
        raise MeasureError("the tail's current is not within 1 % of its settled value at the grid's end")
    t_1pct = float(grid[0] if not outside.size else grid[outside[-1] + 1])
    return {"df_hz": (f - f_set).tolist(), "itail_a": i.tolist(), "amplitude_v": a.tolist(),
            "amp_share": (a / a_set).tolist(), "itail_share": share.tolist(),
            "f_settled_hz": float(f_set), "itail_settled_a": float(i_set), "amp_settled_v": float(a_set),
            "t_1pct_s": t_1pct, "itail_share_at_pump": float(np.interp(T_PUMP_S, grid, share))}


def read_run(path):
    """The vectors that bench/blocks_vco_start.sp writes."""
    data = ngspice.read_raw(path)
    itail = data.get("i(itail)", data.get("itail"))
    missing = [name for name in ("time", "vd", "v(tankp)") if name not in data]
    if itail is None:
        missing.append("itail")
    if missing:
        raise MeasureError(f"{path}: lacks {', '.join(missing)}")
    return data["time"], data["vd"], data["v(tankp)"], itail


def run_at(ctx, temp, band, tag):
    params = {"vt": VTUNE, "fine": FINE, **{f"c{bit}": band >> bit & 1 for bit in range(5)},
              "ten": f"{T_EN_S:.6g}", "tstop": f"{T_STOP_S:.6g}", "tmax": f"{TMAX_S:.6g}", "tag": tag}
    path = ctx.folder / f"vco_start_{tag}.raw"
    path.unlink(missing_ok=True)
    found = ctx.run("bench/blocks_vco_start.sp", f"start_{temp:g}", temp, params).values
    need = ("t_en_s", "idd_standby_a", "itail_standby_a", "vgate_standby_v", "vgate_run_v", "gate_pole_hz")
    missing = [key for key in need if key not in found]
    if missing or found.get("ran") != 1.0:
        raise MeasureError(f"start_{temp:g}: no {', '.join(missing) or 'end of run'} printed")
    out = analyse(*read_run(path), found["t_en_s"])
    out.update({"idd_standby_a": -found["idd_standby_a"], "itail_standby_a": found["itail_standby_a"],
                "vgate_standby_v": found["vgate_standby_v"], "vgate_run_v": found["vgate_run_v"],
                "gate_pole_hz": found["gate_pole_hz"]})
    return out


def measure(ctx):
    temps = list(ctx.temps)
    bands = getattr(ctx, "vco_band_4g", None)
    if bands is None or len(bands) != len(temps):
        raise MeasureError("the start part needs the VCO part's band nearest 4 GHz at each temperature")
    ctx.log(f"start: the VCO's start after en at {', '.join(f'{x:g}' for x in temps)} C, "
            f"{T_STOP_S * 1e9:g} ns at {TMAX_S * 1e12:g} ps a step at most")
    runs = ctx.map(lambda i: run_at(ctx, temps[i], int(bands[i]), 900 + i), range(len(temps)))
    out = {"t_s": list(T_GRID_S), "t_pump_s": T_PUMP_S, "band": [int(b) for b in bands]}
    for key in runs[0]:
        out[key] = [run[key] for run in runs]
    return out
