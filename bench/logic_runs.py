"""Model rows that need the logic: temperature ramp and wake"""

import argparse
import importlib.util
import math
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent


def _bench():
    spec = importlib.util.spec_from_file_location("haglo_logic_bench", HERE / "logic.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _run(test, params_path, folder):
    params = pathlib.Path(params_path)
    if not params.is_file():
        raise FileNotFoundError(f"parameter set {params_path} is missing")
    rows = _bench().simulate("test_runs", params.resolve(), pathlib.Path(folder).resolve(), cases=[test])
    runs = [r for r in rows if r.get("run") == test.split("_")[0]]
    if len(runs) != 1:
        raise RuntimeError(f"{test}: no result")
    return runs[0]["rows"]


def ramp(params_path, folder="build/logic_runs/ramp"):
    """-40 -> 125 C and 125 -> -40 C at 20 C/ms from the least and the largest band residual:
    cycle slips and the peak phase error, fine-bank steps included."""
    rows = _run("ramp_run", params_path, folder)
    if len(rows) != 4 or any(not math.isfinite(r["pe"]) for r in rows):
        raise RuntimeError(f"ramp: incomplete runs {rows}")
    return {"ramp_slips": int(sum(r["slips"] for r in rows)),
            "ramp_error_ps": max(r["pe"] for r in rows) * 1e12,
            "ramp_lost": int(sum(r["lost"] for r in rows))}


def wake(params_path, folder="build/logic_runs/wake"):
    """500 us of standby at -30, 27 and 115 C with the die 10 C warmer and 10 C colder at wake,
    32 restart phases each: the worst phase error from 1 to 2 us after wake."""
    rows = _run("wake_run", params_path, folder)
    if len(rows) != 6 * 32 or any("fail" in r for r in rows):
        raise RuntimeError(f"wake: incomplete runs ({len(rows)} of {6 * 32})")
    return {"wake_error_ps": max(r["pe"] for r in rows) * 1e12,
            "wake_relock_misses": sum(1 - r["relocked"] for r in rows)}


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--params", default="model/params_tt.json")
    ap.add_argument("--out", default="build/logic_runs")
    args = ap.parse_args()
    params = ROOT / args.params if not pathlib.Path(args.params).is_absolute() else pathlib.Path(args.params)
    out = ROOT / args.out if not pathlib.Path(args.out).is_absolute() else pathlib.Path(args.out)

    # run the ramp, then the wake
    figures = {}
    figures.update(ramp(params, out / "ramp"))
    figures.update(wake(params, out / "wake"))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
