#!/usr/bin/env python3
"""Fine-unit step: the frequency step and the 10..90 % time of f(t) from bench/vco_fine_step.sp.

    python3 bench/sim.py bench/vco_fine_step.sp --corner tt --out build/runs/fine_step_tt --raw
    python3 scripts/fine_step.py build/runs/fine_step_tt/vco_fine_step.raw
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from haglo import measure, ngspice  # noqa: E402

SWITCH = 50e-9
WINDOW = 20e-9


def main():
    # read the tank's zero crossings
    data = ngspice.read_raw(sys.argv[1])
    t = data["time"]
    osc = measure.crossings(t, data["v(tankp)"] - data["v(tankn)"], 0.0, "rise")

    # count cycles in sliding windows
    centres = np.arange(20e-9, t[-1] - WINDOW, WINDOW / 2)
    freq = []
    for c in centres:
        inside = osc[(osc > c - WINDOW / 2) & (osc < c + WINDOW / 2)]
        if inside.size < 10:
            raise measure.MeasureError("too few crossings in a window")
        freq.append((inside.size - 1) / (inside[-1] - inside[0]))
    freq = np.array(freq)

    # take the step from the windows before the switch and the last three
    before = freq[(centres >= 20e-9 + WINDOW / 2) & (centres <= SWITCH - WINDOW / 2)].mean()
    after = freq[-3:].mean()
    step = after - before
    share = (freq - before) / step
    late = centres > SWITCH
    t10 = np.interp(0.1, share[late], centres[late])
    t90 = np.interp(0.9, share[late], centres[late])
    print(f"fine_step_mhz = {step / 1e6:.4g}")
    print(f"fine_ramp_ns = {(t90 - t10) * 1e9:.4g}")
    print(f"f_before_ghz = {before / 1e9:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
