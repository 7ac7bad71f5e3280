"""Model rows that need the logic: temperature ramp and wake"""

import argparse
import importlib.util
import math
import pathlib
import resource
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))
import parts  # noqa: E402


def _bench():
    spec = importlib.util.spec_from_file_location("haglo_logic_bench", HERE / "logic.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


RAMP_SHARES = 3   # the ramp's runs in three Icarus processes side by side, each a third of the plan


def _run(test, params_path, folder, extra_env=None):
    params = pathlib.Path(params_path)
    if not params.is_file():
        raise FileNotFoundError(f"parameter set {params_path} is missing")
    rows = _bench().simulate("test_runs", params.resolve(), pathlib.Path(folder).resolve(),
                             extra_env=extra_env, cases=[test])
    runs = [r for r in rows if r.get("run") == test.split("_")[0]]
    if len(runs) != 1:
        raise RuntimeError(f"{test}: no result")
    return runs[0]


def _ramp_rows(params_path, folder):
    """Every ramp run in plan order, from RAMP_SHARES processes (share k runs the plan's runs
    i with i mod RAMP_SHARES = k, in folder/share<k>), and the plan's length."""
    found = parts.side_by_side(
        lambda k: _run("ramp_run", params_path, folder / f"share{k}", {"LOGIC_SHARE": f"{k}/{RAMP_SHARES}"}),
        range(RAMP_SHARES))
    totals = {f.get("plan_total") for f in found}
    rows = sorted((r for f in found for r in f["rows"]), key=lambda r: r["index"])
    if len(totals) != 1 or None in totals or any(len(f["rows"]) != f["planned"] for f in found):
        raise RuntimeError(f"ramp: the shares disagree on the plan or left runs out ({totals})")
    if [r["index"] for r in rows] != list(range(totals.pop())):
        raise RuntimeError(f"ramp: runs {[r['index'] for r in rows]} do not cover the plan")
    return rows, len(rows)


def ramp(params_path, folder="build/logic_runs/ramp"):
    """-40 -> 125 C and 125 -> -40 C at 20 C/ms from the least and the largest band residual,
    from each edge of each temperature class's span (from its lowest temperature to 125 C, from
    its highest to -40 C), and once from a lock point on V_lo set by register override: cycle
    slips, the peak phase error, the fine steps taken, the runs that end with fine_exhausted,
    and the least drift room left (MHz of VCO frequency, scaled as f^3 to 3.9 and 4.1 GHz).
    Runs in RAMP_SHARES Icarus processes side by side; writes one line a run to ramp_runs.txt in
    the folder."""
    folder = pathlib.Path(folder)
    rows, planned = _ramp_rows(params_path, folder)
    if len(rows) != planned or planned < 5 or any("fail" in r or not math.isfinite(r["pe"]) for r in rows):
        raise RuntimeError(f"ramp: incomplete runs {rows}")
    lines = []
    for r in rows:
        a = r["room_at"]
        lines.append(f"{r['kind']:22s} {r['t_from']:7.2f} -> {r['t_to']:7.2f} C  f_ref {r['f_ref_hz']/1e6:9.4f} MHz  "
                     f"start band {r['start']['band']:2d} fine {r['start']['fine']:2d} vtune {r['start']['vtune']:.4f} V  "
                     f"steps {r['steps']:2d}  fine_end {r['fine_end']:2d}  exhausted {r['exhausted']}  "
                     f"slips {r['slips']}  lost {r['lost']}  pe {r['pe']*1e12:.2f} ps  "
                     f"room {r['room_hz']/1e6:.2f} MHz at {a['t']:.1f} C (vtune {a['vtune']:.4f} V, fine {a['fine']})")
    (folder / "ramp_runs.txt").write_text("\n".join(lines) + "\n")
    return {"ramp_slips": int(sum(r["slips"] for r in rows)),
            "ramp_error_ps": max(r["pe"] for r in rows) * 1e12,
            "ramp_lost": int(sum(r["lost"] for r in rows)),
            "ramp_runs": len(rows),
            "ramp_fine_steps_min": min(r["steps"] for r in rows),
            "ramp_fine_steps_max": max(r["steps"] for r in rows),
            "ramp_exhausted": int(sum(r["exhausted"] for r in rows)),
            "room_min_mhz_3g9": min(r["room_3g9_hz"] for r in rows) / 1e6,
            "room_min_mhz_4g1": min(r["room_4g1_hz"] for r in rows) / 1e6}


def wake(params_path, folder="build/logic_runs/wake"):
    """500 us of standby at -30, 27 and 115 C with the die 10 C warmer and 10 C colder at wake,
    32 restart phases each: the worst phase error from 1 to 2 us after wake."""
    rows = _run("wake_run", params_path, folder)["rows"]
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

    # the ramp and the wake side by side, each one Icarus process in its own folder
    figures = {}
    for found in parts.together(lambda: ramp(params, out / "ramp"), lambda: wake(params, out / "wake")):
        figures.update(found)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    cpu = sum(resource.getrusage(who).ru_utime for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
