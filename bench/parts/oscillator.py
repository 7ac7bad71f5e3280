"""The Verilog-A oscillator (veriloga/vco_phase.va) fitted to the transistor VCO in the band in use.

    bench/spur_vco.sp     the VCO (netlist/vco.sp) on its coil and real loads (vco_buf with
                          cml_div2 behind it, the sspd's sampler and dummy) and the real bias,
                          vtune held through 10 ohm, started by a kick; FREE_RUN_S long
    bench/spur_vco_va.sp  the same bench with the Verilog-A oscillator in the VCO's and coil's
                          place (the VCO's bias diode left on ib_vco)

Each run's frequency is the slope of a line through its tank's rising zero crossings after
READ_FROM_S (the tank and its varactors' AC-coupled gates settled to about 10 ppm), its
amplitude half the median peak of the differential voltage, its common mode the mean.

The fit: f(vtune) a polynomial of degree DEGREE about the window's middle through the
transistors' points (the VA's fa, k1..k6); each side a Thevenin source behind the tank's
parallel resistance and capacitance a side at the band in use, from the coil's L and Q (Q_DIFF at
4 GHz and 27 C, its series R's temperature coefficient, Q going as f):

    R_p = Q w L_diff / 2,  C_t = 2 / (w^2 L_diff)   (a side; w = 2 pi f at the window's middle)

and the phase's sensitivity to charge into outp, h(theta) = h0 + h1c cos theta + h1s sin theta
(outp = vcm + amp sin theta), from bench/parts/isf.py's kicks when it runs, else the ideal
tank's: a charge q on a side of C_t at amplitude A moves V by q / C_t, which advances the phase
by q cos(theta) / (C_t A), so h1c = 1 / (C_t A) (in the phase of a tank written A cos theta',
theta' = theta - pi/2, this is -sin(theta') / (C_t A)).
The VA then runs in the same bench at the same points; its amplitude is scaled to the
transistors' and its curve moved by its own frequency error (the loads' currents, through h,
shift it a little), PASSES times. The fit's figures are the VA's against the transistors over
the window: the largest frequency error and the largest K_vco error (central differences of
neighbouring points, in both benches alike).
"""

import math
import os
from pathlib import Path

import numpy as np

from haglo import measure, ngspice
from haglo.measure import MeasureError

from .vco import code_nearest

ROOT = Path(__file__).resolve().parents[2]
OSCILLATOR = ROOT / "veriloga/vco_phase.va"
DECK = "bench/spur_vco.sp"
DECK_VA = "bench/spur_vco_va.sp"
WINDOW_V = tuple(round(0.25 + 0.05 * k, 3) for k in range(15))   # 0.25 .. 0.95 V
MID_V = 0.6
FINE = 7
TARGET = 4.0e9
FREE_RUN_S = 4.5e-9
READ_FROM_S = 2.0e-9
DEGREE = 6
PASSES = 1
F_ERR_MAX_PCT = 0.2       # the fit's limits, as the project's rows on it
KVCO_ERR_MAX_PCT = 5.0
# the coil (netlist/coil.sp): L_diff 1.00 nH, Q_diff 10 at 4 GHz and 27 C, series R tc1 3.53e-3/K
L_DIFF = 1.0e-9
Q_DIFF = 10.0
Q_F = 4.0e9
COIL_TC = 3.53e-3
# bench/parts/isf.py's theta is 0 at a rising zero crossing of v(outp) - v(outn) (vd ~ A sin theta),
# as the VA's; its h_p is the phase advance per charge into outp, as the VA's h
ISF_THETA_OFFSET = 0.0
ISF_KICKS = 24


def codes(band):
    return {f"c{bit}": band >> bit & 1 for bit in range(5)}


def read_free(data, name, start=READ_FROM_S):
    """A free run's f (a line through its rising crossings from start), single-ended amplitude,
    common mode and mean vtune over those crossings."""
    for key in ("time", "v(tankp)", "v(tankn)", "v(vtune)"):
        if key not in data:
            raise MeasureError(f"{name}: the run lacks {key}")
    t = data["time"]
    vd = data["v(tankp)"] - data["v(tankn)"]
    rise = measure.crossings(t, vd, 0.0, "rise")
    rise = rise[rise >= start]
    if rise.size < 6:
        raise MeasureError(f"{name}: {rise.size} tank cycles after {start * 1e9:g} ns; the VCO did not start")
    period = np.polyfit(np.arange(rise.size), rise, 1)[0]
    keep = t >= rise[0]
    peaks = [np.max(vd[(t >= a) & (t < b)]) for a, b in zip(rise[:-1], rise[1:])]
    cm = 0.5 * (data["v(tankp)"] + data["v(tankn)"])
    return {"f_hz": 1.0 / period, "amp_v": 0.5 * float(np.median(peaks)),
            "vcm_v": measure.mean_value(t, cm, rise[0], rise[-1]),
            "vtune_v": measure.mean_value(t, data["v(vtune)"], rise[0], rise[-1]),
            "points": int(np.count_nonzero(keep))}


def tank(f_hz, temp):
    """R_p and C_t a side of the coil's tank at f and temp."""
    w = 2 * math.pi * f_hz
    q = Q_DIFF * (f_hz / Q_F) / (1.0 + COIL_TC * (temp - 27.0))
    return q * w * L_DIFF / 2.0, 2.0 / (w * w * L_DIFF)


def fit_curve(v, f, va, degree=DEGREE):
    """Least-squares polynomial f(v) about va: {"fa", "k1".."k<degree>"}."""
    v, f = np.asarray(v, dtype=float), np.asarray(f, dtype=float)
    if v.shape != f.shape or v.size < degree + 2 or not np.all(np.isfinite(v)) or not np.all(np.isfinite(f)):
        raise MeasureError(f"{v.size} points for a curve of degree {degree}: too few or not finite")
    if np.any(np.diff(np.sort(v)) <= 0):
        raise MeasureError("the curve's points do not lie at distinct vtune")
    coef = np.polynomial.polynomial.polyfit(v - va, f, degree)
    out = {"fa": float(coef[0])}
    out.update({f"k{k}": float(coef[k]) for k in range(1, degree + 1)})
    return out


def curve(params, v, va):
    dv = np.asarray(v, dtype=float) - va
    coef = [params["fa"]] + [params.get(f"k{k}", 0.0) for k in range(1, 7)]
    return np.polynomial.polynomial.polyval(dv, coef)


def kvco(v, f):
    """-df/dvtune at the inner points (central differences of the neighbours)."""
    v, f = np.asarray(v, dtype=float), np.asarray(f, dtype=float)
    if v.size < 3 or v.shape != f.shape or np.any(np.diff(v) <= 0):
        raise MeasureError("K_vco needs three or more points at increasing vtune")
    return -(f[2:] - f[:-2]) / (v[2:] - v[:-2])


def fit_errors(v, f_tr, f_va):
    """The VA's largest frequency error and largest K_vco error against the transistors (%),
    and where each lies."""
    v, f_tr, f_va = (np.asarray(x, dtype=float) for x in (v, f_tr, f_va))
    if not (v.shape == f_tr.shape == f_va.shape):
        raise MeasureError("the fit's point lists differ in length")
    if not (np.all(np.isfinite(f_tr)) and np.all(np.isfinite(f_va))) or np.any(f_tr <= 0):
        raise MeasureError("a frequency of the fit is not finite or not positive")
    ef = np.abs(f_va / f_tr - 1.0) * 100
    k_tr, k_va = kvco(v, f_tr), kvco(v, f_va)
    if np.any(k_tr <= 0):
        raise MeasureError("the transistors' f does not fall with vtune over the window")
    ek = np.abs(k_va / k_tr - 1.0) * 100
    i, j = int(np.argmax(ef)), int(np.argmax(ek))
    return {"f_err_pct": float(ef[i]), "f_err_at_v": float(v[i]),
            "kvco_err_pct": float(ek[j]), "kvco_err_at_v": float(v[j + 1])}


def h_ideal(ct, amp):
    """The ideal tank's sensitivity: h1c = 1 / (C_t A), h0 = h1s = 0."""
    return {"h0": 0.0, "h1c": 1.0 / (ct * amp), "h1s": 0.0}


def h_from_isf(theta, h_p):
    """h0, h1c, h1s by least squares through measured (theta, h) of charge into outp (theta in the
    VA's convention, outp = vcm + amp sin theta)."""
    theta, h_p = np.asarray(theta, dtype=float), np.asarray(h_p, dtype=float)
    if theta.shape != h_p.shape or theta.size < 6 or not np.all(np.isfinite(theta)) or not np.all(np.isfinite(h_p)):
        raise MeasureError("the ISF's kicks: too few points or not finite")
    a = np.stack([np.ones_like(theta), np.cos(theta), np.sin(theta)], axis=1)
    coef, *_ = np.linalg.lstsq(a, h_p, rcond=None)
    return {"h0": float(coef[0]), "h1c": float(coef[1]), "h1s": float(coef[2])}


def parts_context(ctx, sub):
    """A context like ctx (corner, cells, temperatures) in a folder under ctx's, one run at a time."""
    cells = ctx.cell_file if ctx.cell_file is not None else list(ctx.cells.values())
    return type(ctx)(ctx.corner, ctx.process, ctx.passives, ctx.vdd, ctx.header_text, cells, ctx.folder / sub,
                     temps=ctx.temps, jobs=1)


def isf_module():
    """bench/parts/isf.py (the VCO's charge kicks), when it is there; else None."""
    try:
        from . import isf
    except ImportError:
        return None
    return isf if hasattr(isf, "kicks") else None


def band_in_use(ctx, temp, fine=FINE, target=TARGET):
    """The band whose f at vtune MID_V and the fine code is nearest target: runs at codes 8 and 24
    (1/f^2 is linear in a binary bank's code), then the predicted code and its neighbour toward
    target. Returns the band and its f there, with every run's (band, f)."""
    def f_at(band):
        return free_point(ctx, temp, band, fine, MID_V, f"osc_band{band:02d}_{temp:g}")["f_hz"]

    f8, f24 = ctx.map(f_at, (8, 24))
    guess = code_nearest(target, 8, f8, 24, f24)
    seen = {8: f8, 24: f24}
    f_guess = seen.get(guess) or f_at(guess)
    seen[guess] = f_guess
    other = guess + (1 if f_guess > target else -1)
    if 0 <= other <= 31 and other not in seen:
        seen[other] = f_at(other)
    band = min((b for b in seen if abs(b - guess) <= 1), key=lambda b: abs(seen[b] - target))
    return band, seen[band], sorted(seen.items())


def free_point(ctx, temp, band, fine, vt, name):
    run = ctx.run(DECK, name, temp, {"vt": f"{vt:.6f}", "fine": fine, "tstop": f"{FREE_RUN_S:.4g}", **codes(band)},
                  raw=True)
    return read_free(run.raw, name)


def run_va(ctx, osdi, deck, name, temp, params, raw=True, minutes=20):
    """One run of a deck holding the Verilog-A oscillator (its compiled model loaded), in a slot
    folder of its own under the context's folder; its files then move into the folder."""
    text = ctx.deck(deck, temp, params)
    slot = ctx.folder / f"slot_{name}"
    try:
        log = ngspice.run(text, slot, name, minutes, raw, osdi=[osdi])
    except ngspice.SimulationError as error:
        raise ngspice.SimulationError(str(error).replace(str(slot), str(ctx.folder))) from None
    finally:
        if slot.is_dir():
            for path in slot.iterdir():
                if path.name != ".spiceinit":
                    os.replace(path, ctx.folder / path.name)
            (slot / ".spiceinit").unlink(missing_ok=True)
            slot.rmdir()
    data = ngspice.read_raw(ctx.folder / f"{name}.raw") if raw else None
    return ngspice.values(log), data


def va_params(fit, fnom):
    """The deck's .param values (fit_*) of a fit."""
    keys = ("fa", "va", "k1", "k2", "k3", "k4", "k5", "k6", "amp", "vcm", "rs", "ct", "h0", "h1c", "h1s")
    return {"fit_fnom": f"{fnom:.9g}", **{f"fit_{k}": f"{fit[k]:.9g}" for k in keys}}


def fit(ctx, band, fine, temp, vtunes=WINDOW_V, isf_count=ISF_KICKS):
    """The VA's parameters fitted to the transistor VCO in the band and fine code at temp over
    vtunes, and the fit's figures: va_f_err_pct, va_kvco_err_pct (the VA against the transistors
    in the same bench), the transistors' and the VA's points (vtune_v, f_hz, amp_v, kvco), R_p
    and C_t a side, and where h came from (h_source)."""
    v = np.array(sorted(float(x) for x in vtunes))
    if v.size < DEGREE + 2:
        raise MeasureError(f"{v.size} vtune points; the curve of degree {DEGREE} needs {DEGREE + 2}")
    ctx.log(f"oscillator: band {band}, fine {fine}, {v.size} points {v[0]:g}..{v[-1]:g} V at {temp:g} C")
    tr = ctx.map(lambda k: free_point(ctx, temp, band, fine, v[k], f"osc_tr_{temp:g}_{k:02d}"), range(v.size))
    vt = np.array([p["vtune_v"] for p in tr])
    f_tr = np.array([p["f_hz"] for p in tr])
    amp_tr = np.array([p["amp_v"] for p in tr])
    va = float(np.mean(v))
    mid = int(np.argmin(np.abs(v - va)))
    rs, ct = tank(float(f_tr[mid]), temp)
    params = {"va": va, **fit_curve(vt, f_tr, va), "amp": float(amp_tr[mid]), "vcm": float(np.median([p["vcm_v"] for p in tr])),
              "rs": rs, "ct": ct}
    h_source = "ideal tank, h1c = 1 / (C_t A)"
    isf = isf_module()
    params.update(h_ideal(ct, float(amp_tr[mid])))
    if isf is not None:
        try:
            # a context of its own, so that a failed run there stops none of the fit's
            own = parts_context(ctx, "isf")
            kicks = isf.kicks(own, band, fine, float(v[mid]), temp, isf_count)
            params.update(h_from_isf(np.asarray(kicks["theta_rad"]) + ISF_THETA_OFFSET, kicks["h_p_rad_per_c"]))
            h_source = "bench/parts/isf.py kicks"
        except (MeasureError, ngspice.SimulationError) as error:
            # the kicks failing leave the ideal tank's h, said in the log and the figures
            ctx.log(f"oscillator: isf.kicks failed ({error}); the ideal tank's h stands")
            h_source = f"ideal tank, h1c = 1 / (C_t A) (isf.kicks failed: {type(error).__name__})"

    osdi = ngspice.compile_va(OSCILLATOR, ctx.folder)
    fnom = float(f_tr[mid])
    target_curve = curve(params, vt, va)
    for attempt in range(PASSES + 1):
        deck = va_params(params, fnom)
        runs = ctx.map(lambda k: run_va(ctx, osdi, DECK_VA, f"osc_va_{temp:g}_{attempt}_{k:02d}", temp,
                                        {**deck, "vt": f"{v[k]:.6f}", "tstop": f"{FREE_RUN_S:.4g}"})[1], range(v.size))
        va_pts = [read_free(data, f"osc_va_{attempt}_{k}") for k, data in enumerate(runs)]
        f_va = np.array([p["f_hz"] for p in va_pts])
        amp_va = np.array([p["amp_v"] for p in va_pts])
        errors = fit_errors(vt, f_tr, f_va)
        ctx.log(f"oscillator: pass {attempt}: f error {errors['f_err_pct']:.4f} %, K_vco error "
                f"{errors['kvco_err_pct']:.2f} %, amplitude {amp_va[mid]:.4f} V against {amp_tr[mid]:.4f} V")
        if attempt == PASSES:
            break
        # the VA's own error moves its curve; its amplitude scales to the transistors'
        target_curve = target_curve - (f_va - f_tr)
        params.update(fit_curve(vt, target_curve, va))
        amp_scale = amp_tr[mid] / amp_va[mid]
        params["amp"] *= amp_scale
    return {
        "params": params, "fnom_hz": fnom, "band": band, "fine": fine, "temp_c": temp,
        "va_f_err_pct": errors["f_err_pct"], "va_f_err_at_v": errors["f_err_at_v"],
        "va_kvco_err_pct": errors["kvco_err_pct"], "va_kvco_err_at_v": errors["kvco_err_at_v"],
        "vtune_v": vt.tolist(), "f_hz": f_tr.tolist(), "amp_v": amp_tr.tolist(),
        "kvco_hz_per_v": kvco(vt, f_tr).tolist(), "f_va_hz": f_va.tolist(), "amp_va_v": amp_va.tolist(),
        "kvco_va_hz_per_v": kvco(vt, f_va).tolist(),
        "amplitude_v": float(amp_tr[mid]), "rp_ohm": rs, "ct_f": ct, "h_source": h_source,
    }

