"""Bench logic: the logic in Icarus closed around the model"""

import argparse
import json
import os
import pathlib
import resource
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
TB = ROOT / "bench" / "logic_tb"
KNOWN = TB / "known_misses.txt"


# printed figures: the worst over the cases named, of the figure each case records
SEQUENCE_FIGURES = (
    ("cold_lock_us", ("cold_start_cold", "cold_start_mid", "cold_start_hot"), "lock_us"),  # reset to LOCKED
    ("relock_us", ("relock_ref_step",), "lock_us"),             # reference step to LOCKED again
    ("restart_lock_us", ("restart_after_lost",), "lock_us"),   # LOST, restart to LOCKED
    ("wake_lock_us", ("standby_500us",), "lock_us"),            # wake from 500 us of standby to LOCKED
    ("wake_pe_ps", ("standby_500us",), "wake_pe_ps"),           # |phase error| 1..2 us after that wake
    ("wake_far_lock_us", ("wake_large_offset",), "lock_us"),    # wake 100 us at 125 C to LOCKED
)


def known_misses():
    """Cases listed as known misses, each with its reason."""
    listed = {}
    for line in KNOWN.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, _, reason = line.partition(":")
        if not reason.strip():
            raise SystemExit(f"{KNOWN.name}: {name} has no reason")
        listed[name.strip()] = reason.strip()
    return listed


def simulate(module, params, out, extra_env=None, cases=None):
    """Build the logic and the bench top in Icarus and run one cocotb module; the results
    file it writes, one JSON line a case."""
    from cocotb_tools.runner import get_runner

    out.mkdir(parents=True, exist_ok=True)
    results = out / f"{module}.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [TB / "tb_haglo.sv"]
    runner.build(sources=sources, hdl_toplevel="tb_haglo", build_args=["-g2012"],
                 build_dir=out / "sim_build", timescale=("1ns", "1fs"), always=True,
                 log_file=out / "build.log")
    for path in (str(ROOT), str(TB)):
        if path not in sys.path:
            sys.path.insert(0, path)
    env = {"LOGIC_PARAMS": str(params), "LOGIC_RESULTS": str(results)}
    env.update(extra_env or {})
    runner.test(test_module=module, hdl_toplevel="tb_haglo", build_dir=out / "sim_build",
                test_dir=out, extra_env=env, log_file=out / f"{module}.log",
                results_xml=str(out / f"{module}.xml"),
                testcase=cases)
    if not results.exists():
        raise RuntimeError(f"{module}: no results written (see {out / (module + '.log')})")
    return [json.loads(line) for line in results.read_text().splitlines() if line.strip()]


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--params", default="model/params_tt.json",
                    help="parameter set (JSON) of the model, project-relative or absolute")
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"), help="run folder")
    ap.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = ap.parse_args()
    params = (ROOT / args.params) if not os.path.isabs(args.params) else pathlib.Path(args.params)
    out = (ROOT / args.out) if not os.path.isabs(args.out) else pathlib.Path(args.out)

    # check the inputs
    if not params.is_file():
        print(f"parameter set {args.params} is missing", flush=True)
        return 2
    listed = known_misses()

    # run the cases
    t0 = time.time()
    c0 = time.process_time()
    try:
        rows = simulate("test_logic", params, out, cases=args.case)
    except Exception as e:
        print(f"simulation could not run: {e}", flush=True)
        return 2
    expected = expected_cases()
    if args.case:
        expected = [c for c in expected if c in args.case]
    got = {r["case"]: r for r in rows}

    # report each case
    failures = misses = 0
    missing = 0
    x_outputs = None
    for name in expected:
        r = got.get(name)
        if r is None:
            print(f"case {name}: miss (did not run)")
            failures += 1
            missing += 1
            continue
        if name == "reset_x":
            x_outputs = r.get("x_outputs")
        if r["pass"]:
            print(f"case {name}: pass ({r['note']})" if r["note"] else f"case {name}: pass")
            continue
        why = "; ".join(r["misses"])
        if name in listed:
            misses += 1
            print(f"case {name}: miss, listed ({listed[name]}): {why}")
        else:
            failures += 1
            print(f"case {name}: miss: {why}" + (f" ({r['note']})" if r["note"] else ""))
    # the sequence's times, from the cases that measure them
    for figure, names, key in SEQUENCE_FIGURES:
        values = [got[n]["figures"][key] for n in names if key in got.get(n, {}).get("figures", {})]
        if len(values) == len(names):
            print(f"{figure} = {max(values):.2f}")
        else:
            print(f"{figure}: not measured (cases {', '.join(names)} did not all reach it)")
    cpu = time.process_time() - c0 + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.time() - t0:.1f}")
    print(f"misses = {misses}")
    print(f"cases = {len(expected)}")
    if x_outputs is None:
        print("reset test did not report x_outputs", flush=True)
        return 2
    print(f"x_outputs = {x_outputs}")
    print(f"failures = {failures}", flush=True)
    return 2 if missing else 0


def expected_cases():
    """Every case the bench defines, in order."""
    names = []
    prev_was_test = False
    for line in (TB / "test_logic.py").read_text().splitlines():
        if line.startswith("async def ") and prev_was_test:
            names.append(line.split()[2].split("(")[0])
        prev_was_test = line.strip() == "@cocotb.test()"
    return names


if __name__ == "__main__":
    sys.exit(main())
