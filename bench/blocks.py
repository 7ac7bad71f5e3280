#!/usr/bin/env python3
"""Bench `blocks`: every block measured at the corner's process and supply at -40, 27 and 125 C,
then the edge-by-edge model run on those figures.

Run by signoff as a command bench (it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR), or by hand:

    python3 bench/blocks.py --corner tt --out build/runs/blocks_tt [--write model/params_tt.json]

Each part module of bench/parts measures its blocks with its own decks, the parts one after
another and the runs of a part that do not wait for each other side by side (at most parts.JOBS
ngspice processes at once); the figures go into the corner's parameter set (params.json in the
run folder), which the model reads. Prints the range rows' figures (transistors), then, from
processes side by side (three at once), the model's rows (model/rows.py: bandwidth and margin),
the ramp and wake rows (bench/logic_runs.py: the logic in Icarus under cocotb around the model
on this corner's set) and the jitter and phase-noise estimates (model/noise.py: the noise part's
sources through the model's loop: jitter_ps, the worst over the lock points and temperatures,
its sources' jitter_<source>_ps, pn_1mhz_dbc and the Leeson check), then cpu_s (the user CPU of
the bench and of every process it ran, in all), sim_runs and wall_s. Exits non-zero when a
simulation, a measurement, the model, the noise estimates or a logic run fails.
"""

import argparse
import importlib
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from haglo import corners, measure, ngspice  # noqa: E402
import logic_runs  # noqa: E402
import parts  # noqa: E402

F_REF = 250e6
# part module, and the section of the parameter set it fills (None: it returns whole sections)
PARTS = [("vco", "vco"), ("start", "vco_start"), ("detector", None), ("filter", "filter"), ("helper", None),
         ("window", "window"), ("noise", "noise")]
SECTIONS = ("vco", "vco_start", "sspd", "filter", "fll", "dividers", "window", "noise")
BLOCKS = ["bias", "coil", "vco", "vco_buf", "ref_buf", "sspd", "loop_filter", "cml_div2", "cml2cmos",
          "tspc_div8", "pfd", "fll_pump", "tspc_div4", "win_comp", "lane_driver"]


def measure_all(ctx, names):
    params = {}
    for name, section in PARTS:
        if name not in names:
            continue
        ctx.log(f"measuring part {name}")
        started, cpu = time.time(), ctx.cpu_s
        found = importlib.import_module(f"parts.{name}").measure(ctx)
        if section is None:
            unknown = set(found) - set(SECTIONS)
            if unknown:
                raise measure.MeasureError(f"part {name} returned unknown sections {sorted(unknown)}")
            for key, value in found.items():
                params.setdefault(key, {}).update(value)
        else:
            params.setdefault(section, {}).update(found)
        if name == "vco":
            # the sampler is driven at the tank amplitude that the VCO part measured
            ctx.tank_amplitude_v = params["vco"]["amplitude_v"]
            # the noise part's VCO runs are in the band nearest 4 GHz at vtune 0.6 V
            ctx.vco_band_4g = params["vco"]["band_4g"]
        ctx.log(f"part {name}: {time.time() - started:.1f} s of wall time, "
                f"{ctx.cpu_s - cpu:.1f} s of ngspice CPU")
    return params


def range_figures(params):
    """The range rows, from the VCO's band table on transistors (at fine code 7: the table's code,
    or moved there by the measured unit as the model does) with vtune between the window's
    thresholds measured at each temperature, each band's f interpolated in vtune: the lowest f
    reached (worst: the highest over temperature), the highest f reached (worst: the lowest) and
    the least overlap of adjacent bands as a share of their step at the window's middle. Writes
    f_low_hz, f_high_hz and overlap_min into the vco section."""
    import numpy as np
    vco, window = params["vco"], params["window"]
    grid = np.asarray(vco["vtune_v"], dtype=float)
    f_all = np.asarray(vco["f_hz"], dtype=float)
    lows, highs, overlaps = [], [], []
    for i in range(f_all.shape[0]):
        v_lo, v_hi = float(window["v_lo_v"][i]), float(window["v_hi_v"][i])
        if not grid[0] <= v_lo < v_hi <= grid[-1]:
            raise measure.MeasureError(f"the window {v_lo:.3f} .. {v_hi:.3f} V lies outside the VCO's "
                                       f"table {grid[0]:.3f} .. {grid[-1]:.3f} V")
        step = vco["fine_unit_hz"][i] * (f_all[i] / vco["fine_unit_f_hz"][i]) ** 3
        f = f_all[i] - (7 - vco["fine_code"][i]) * step
        inside = grid[(grid > v_lo) & (grid < v_hi)]
        at = lambda v: np.array([np.interp(v, grid, band) for band in f])  # noqa: E731
        reached = np.column_stack([at(v) for v in (v_lo, *inside, v_hi)])
        lows.append(reached.min())
        highs.append(reached.max())
        top, bottom, middle = at(v_lo), at(v_hi), at(0.5 * (v_lo + v_hi))
        overlaps.append(np.min((top[1:] - bottom[:-1]) / (middle[:-1] - middle[1:])))
    vco.update({"f_low_hz": float(max(lows)), "f_high_hz": float(min(highs)),
                "overlap_min": float(min(overlaps))})
    return {"f_low_ghz": vco["f_low_hz"] / 1e9, "f_high_ghz": vco["f_high_hz"] / 1e9,
            "overlap_min": vco["overlap_min"]}


def model_rows(path):
    """The model's rows from the parameter set at path (python3 -m model.rows)."""
    done = subprocess.run([sys.executable, "-m", "model.rows", str(path)], cwd=ROOT, capture_output=True,
                          text=True, timeout=900)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise measure.MeasureError(f"the model failed on {path} (exit {done.returncode})")
    return ngspice.values(done.stdout)


def model_noise(path):
    """The jitter and phase-noise estimates from the parameter set at path (python3 -m
    model.noise): the noise part's sources shaped by the model's loop."""
    done = subprocess.run([sys.executable, "-m", "model.noise", str(path)], cwd=ROOT, capture_output=True,
                          text=True, timeout=900)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise measure.MeasureError(f"the noise estimates failed on {path} (exit {done.returncode})")
    sys.stdout.write("".join(line + "\n" for line in done.stdout.splitlines() if line.startswith("*")))
    return ngspice.values(done.stdout)


def main():
    parser = argparse.ArgumentParser(description="bench blocks")
    parser.add_argument("--corner", choices=sorted(corners.CORNERS), help="by hand: the corner")
    parser.add_argument("--out", help="by hand: the run folder")
    parser.add_argument("--write", help="also write the parameter set here (e.g. model/params_tt.json)")
    parser.add_argument("--schematic", action="store_true",
                        help="by hand: the drawn cells' schematics (no wire loads) in place of their extraction")
    parser.add_argument("--parts", default=",".join(name for name, _ in PARTS), help="by hand: a subset")
    args = parser.parse_args()
    os.nice(parts.NICE)   # below bench loop's (parts.NICE)
    started = time.time()
    ctx, command = parts.bench_context(parser, args, BLOCKS, "blocks")
    folder = ctx.folder
    names = args.parts.split(",")
    try:
        params = {"generated_by": command, "corner": ctx.corner, "process": ctx.process,
                  "passives": ctx.passives, "vdd": ctx.vdd, "f_ref_hz": F_REF, "temps_c": list(ctx.temps)}
        params.update(measure_all(ctx, names))
        figures = {}
        if {"vco", "window"} <= set(names):
            figures.update(range_figures(params))
        text = json.dumps(params, indent=1) + "\n"
        path = folder / "params.json"
        path.write_text(text)
        if args.write:
            Path(args.write).write_text(text)
        if set(names) == {name for name, _ in PARTS}:
            ctx.log("the model's rows, the ramp and wake runs (the logic around the model) and the noise "
                    "estimates, side by side")
            for found in parts.together(lambda: model_rows(path), lambda: logic_runs.ramp(path, folder / "ramp"),
                                        lambda: logic_runs.wake(path, folder / "wake"),
                                        lambda: model_noise(path)):
                figures.update(found)
    except (ngspice.SimulationError, measure.MeasureError, KeyError, ValueError, RuntimeError,
            FileNotFoundError) as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    parts.show_figures(figures, ctx, started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
