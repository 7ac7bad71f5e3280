#!/usr/bin/env python3
"""Bench `gain`: the loop's gain at the corner's temperature, and the model's margin and bandwidth on it.

Run by signoff as a command bench (it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR), or by hand:

    python3 bench/gain.py --corner tt --out build/runs/gain_tt

A short bench of the loop-gain elements alone, at the corner's process, supply and temperature
(runs side by side, at most parts.JOBS):
 1. the band nearest 16 x f_ref: point runs of bench/blocks_vco_point.sp at codes 8 and 24 with
    vtune 0.6 V and fine code 7 (1/f^2 is linear in a binary bank's code), then one in the band
    that this predicts, whose tank amplitude drives the detector's bench;
 2. the filter, the detector and pump (both gears: the characteristic about the lock phase and
    the charge response), the helper and the window, as bench blocks measures them
    (bench/parts), at this temperature alone;
 3. K_vco over the window: point runs in that band at POINTS vtune from the window's V_lo to its
    V_hi, each neighbouring pair a segment whose slope is its K_vco;
 4. the model's linear loop (model/rows.py, LinearLoop) at the middle of each segment, in gear 0
    and in gear 1: the closed loop's -3 dB bandwidth and the phase margin.

Prints gain_pm_min_deg, gain_pm_geared_min_deg, gain_bw_min_mhz, gain_bw_max_mhz (the worst over
the segments), gain_kpd_ua_per_rad (gear 0, at the lock phase), gain_kvco_min_mhz_per_v and
gain_kvco_max_mhz_per_v, gain_r_kohm, gain_c1_pf, gain_c2_pf, band, v_lo_v, v_hi_v, the
temperature, cpu_s (the user CPU of the bench and of every process it ran), sim_runs and wall_s.
Exits non-zero when a simulation or a measurement fails.
"""

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from haglo import corners, measure, ngspice  # noqa: E402
from model.params import Params, ParamsError  # noqa: E402
from model.rows import LinearLoop, LockPoint  # noqa: E402
import blocks  # noqa: E402
import parts  # noqa: E402
from parts import vco as part_vco  # noqa: E402

F_REF = 250e6
N = 16
MID_TAP = 0.6
FINE = part_vco.FINE_CODE
POINTS = 5              # vtune points over the window: four segments of K_vco
PARTS = ("detector", "filter", "helper", "window")


def band_nearest(ctx, temp, target):
    """The code whose f at vtune MID_TAP is nearest target, from point runs at codes 8 and 24, and
    that code's own point run (its f and tank amplitude)."""
    f8, f24 = (found["f_hz"] for found in ctx.map(
        lambda code: part_vco.point(ctx, temp, f"gain_band{code:02d}", code, FINE, vt=MID_TAP), (8, 24)))
    band = part_vco.code_nearest(target, 8, f8, 24, f24)
    return band, part_vco.point(ctx, temp, f"gain_band{band:02d}", band, FINE, vt=MID_TAP)


def vco_section(grid, band, points, amplitude):
    """The parameter set's VCO section at one temperature: the band's f on the table's grid from
    a line through the point runs (as bench loop's model set holds its band in use), repeated in
    every band; the rows here read K_vco from the segments themselves, not from this table."""
    v, f = np.array([p[0] for p in points]), np.array([p[1] for p in points])
    k1, fa = np.polyfit(v - v.mean(), f, 1)
    line = fa + k1 * (np.asarray(grid) - v.mean())
    return {"vtune_v": list(grid), "fine_code": [FINE], "f_hz": [[line.tolist()] * part_vco.BANDS],
            "fine_unit_hz": [1e6], "fine_unit_f_hz": [float(fa)],
            "fine_ramp_t_s": [0.0, 1e-12], "fine_ramp_share": [1.0, 1.0], "amplitude_v": [amplitude],
            "band_in_use": band,
            "note": f"band {band} alone is measured, at {len(points)} vtune points over the window; the rows take "
                    "K_vco from those points' segments, and this table (a line through them, every band "
                    "alike, the fine unit nominal) only completes the set"}


def segments(points):
    """(middle vtune, f there, K_vco) of each neighbouring pair of (vtune, f) points."""
    out = []
    for (va, fa), (vb, fb) in zip(points[:-1], points[1:]):
        if vb <= va:
            raise measure.MeasureError("the window's vtune points do not rise")
        out.append((0.5 * (va + vb), 0.5 * (fa + fb), (fb - fa) / (vb - va)))
    return out


def loop_figures(p, temp, band, segs):
    """Bandwidth and margin of the linear loop at each segment's middle, in gear 0 and gear 1."""
    rows = []
    for v, f, kvco in segs:
        point = LockPoint(temp, band, v, f, kvco, FINE)
        loop, geared = LinearLoop(p, point, 0), LinearLoop(p, point, 1)
        if not (loop.stable() and geared.stable()):
            pm, pmg = min(0.0, loop.phase_margin_deg()), min(0.0, geared.phase_margin_deg())
        else:
            pm, pmg = loop.phase_margin_deg(), geared.phase_margin_deg()
        rows.append((loop.bandwidth_hz(), pm, pmg, loop.kpd_a_per_rad))
        print(f"* at {v:.3f} V: f {f / 1e9:.4f} GHz, K_vco {-kvco / 1e6:.1f} MHz/V, bw {rows[-1][0] / 1e6:.3f} MHz, "
              f"pm {pm:.1f} deg, geared pm {pmg:.1f} deg", flush=True)
    bw = [r[0] for r in rows]
    return {"gain_pm_min_deg": min(r[1] for r in rows), "gain_pm_geared_min_deg": min(r[2] for r in rows),
            "gain_bw_min_mhz": min(bw) / 1e6, "gain_bw_max_mhz": max(bw) / 1e6,
            "gain_kpd_ua_per_rad": rows[0][3] * 1e6,
            "gain_kvco_min_mhz_per_v": min(-s[2] for s in segs) / 1e6,
            "gain_kvco_max_mhz_per_v": max(-s[2] for s in segs) / 1e6}


def run(ctx, temp, command):
    target = N * F_REF
    band, at_band = band_nearest(ctx, temp, target)
    ctx.log(f"gain: band {band}, {at_band['f_hz'] / 1e9:.5f} GHz at {MID_TAP} V, tank {at_band['vpk_v']:.3f} V")
    ctx.tank_amplitude_v = [at_band["vpk_v"]]
    tree = {"generated_by": command, "corner": ctx.corner, "process": ctx.process, "passives": ctx.passives,
            "vdd": ctx.vdd, "f_ref_hz": F_REF, "temps_c": [temp]}
    tree.update(blocks.measure_all(ctx, list(PARTS)))
    v_lo, v_hi = float(tree["window"]["v_lo_v"][0]), float(tree["window"]["v_hi_v"][0])
    vt = np.linspace(v_lo, v_hi, POINTS)
    ctx.log(f"gain: K_vco in band {band} at {POINTS} points over {v_lo:.3f} .. {v_hi:.3f} V")
    found = ctx.map(lambda k: part_vco.point(ctx, temp, f"gain_kvco_{k}", band, FINE, vt=float(vt[k])), range(POINTS))
    points = [(float(v), float(x["f_hz"])) for v, x in zip(vt, found)]
    tree["vco"] = vco_section(part_vco.VTUNE, band, points, float(at_band["vpk_v"]))
    (ctx.folder / "gain_params.json").write_text(json.dumps(tree, indent=1) + "\n")
    # the linear loop never wakes: the set holds no start after a wake
    figures = loop_figures(Params(tree, with_start=False), temp, band, segments(points))
    f = tree["filter"]
    figures.update({"gain_r_kohm": f["r_ohm"][0] / 1e3, "gain_c1_pf": f["c1_f"][0] * 1e12,
                    "gain_c2_pf": f["c2_f"][0] * 1e12, "band": band, "v_lo_v": v_lo, "v_hi_v": v_hi,
                    "temp_c": temp})
    return figures


def main():
    parser = argparse.ArgumentParser(description="bench gain")
    parser.add_argument("--corner", choices=sorted(corners.CORNERS), help="by hand: the corner")
    parser.add_argument("--out", help="by hand: the run folder")
    parser.add_argument("--schematic", action="store_true",
                        help="by hand: the drawn cells' schematics (no wire loads) in place of their extraction")
    args = parser.parse_args()
    started = time.time()
    ctx, command = parts.bench_context(parser, args, blocks.BLOCKS, "gain", corner_temp_only=True)
    try:
        figures = run(ctx, ctx.temps[0], command)
    except (ngspice.SimulationError, measure.MeasureError, ParamsError, KeyError, ValueError) as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    parts.show_figures(figures, ctx, started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
