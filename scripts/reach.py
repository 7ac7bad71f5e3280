#!/usr/bin/env python3
"""The references that lock at 16x: with the logic's reset code window and with the window set at
test, on a corner's parameter set (bench blocks' params.json)

    python3 scripts/reach.py build/runs/blocks_tt/params.json [--win 9 20]

A reference locks when a band the logic can keep for it (each count anywhere in its spread, at
-40, 27 and 125 C and at each edge of each temperature class) lies inside the code window and
reaches 16 x f_ref with vtune inside the comparators' window at the class's fine start code.
The window set at test follows bench logic's window_set_at_test at 27 C. Prints the lowest and
highest reference that locks at any of those temperatures, for each window.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench" / "logic_tb"))
import closed  # noqa: E402
from model.params import load  # noqa: E402

F_RANGE = (243.75e6, 256.25e6)
T_TEST = 27.0


def temperatures(p):
    temps = {-40.0, 27.0, 125.0}
    for _, t_min, t_max in closed.class_spans(p):
        temps.update((t_min, t_max))
    return sorted(temps)


def locks(p, f_ref, win, temps):
    """True when some band the logic can keep for f_ref lies in win at some temperature and its
    lock point falls inside the comparators' window."""
    for t in temps:
        for code in closed.search_codes(p, 16 * f_ref, t):
            if not win[0] <= code <= win[1]:
                continue
            fine = closed.FINE_START[closed.class_of(p, t)]
            v_lo, v_hi = float(p.at(p.window_v_lo_v, t)), float(p.at(p.window_v_hi_v, t))
            if closed.lock_vtune(p, code, fine, 16 * f_ref, t, v_lo, v_hi) is not None:
                return True
    return False


def window_at_test(p):
    """WIN_MIN, WIN_MAX as bench logic's window_set_at_test writes them at 27 C."""
    lo, hi = closed.code_window(p, 16 * F_RANGE[0], 16 * F_RANGE[1])
    b_hi = closed.search_code(p, 16 * F_RANGE[1], T_TEST)[0]
    b_lo = closed.search_code(p, 16 * F_RANGE[0], T_TEST)[0]
    d_lo = max(closed.search_codes(p, 16 * F_RANGE[1], T_TEST)) - lo
    d_hi = hi - min(closed.search_codes(p, 16 * F_RANGE[0], T_TEST))
    return max(0, b_hi - d_lo), min(31, b_lo + d_hi)


def reach(p, win, temps, step=0.25e6):
    grid = np.arange(225e6, 275e6 + step / 2, step)
    ok = [f for f in grid if locks(p, f, win, temps)]
    if not ok:
        raise SystemExit("no reference locks in 225..275 MHz")
    return min(ok), max(ok)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params")
    ap.add_argument("--win", nargs=2, type=int, default=(closed.RTL["WIN_MIN"], closed.RTL["WIN_MAX"]))
    args = ap.parse_args()
    p = load(args.params)
    temps = temperatures(p)

    # the reset window, then the window set at test
    for name, win in (("reset", tuple(args.win)), ("at_test", window_at_test(p))):
        lo, hi = reach(p, win, temps)
        print(f"{name}_win_min = {win[0]}")
        print(f"{name}_win_max = {win[1]}")
        print(f"{name}_reach_low_mhz = {lo / 1e6:.2f}")
        print(f"{name}_reach_high_mhz = {hi / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
