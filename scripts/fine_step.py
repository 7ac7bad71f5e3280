#!/usr/bin/env python3
"""Reads the raw file of bench/vco_fine_step.sp and prints the fine unit's frequency step and
the 10..90 % time of f(t) after fb7 rises at 50 ns (review finding R7).

    python3 scripts/fine_step.py RUN/vco_fine_step.raw
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from haglo import measure, ngspice  # noqa: E402

SWITCH = 50e-9
WINDOW = 20e-9


def main():
    data = ngspice.read_raw(sys.argv[1])
    t = data["time"]
    osc = measure.crossings(t, data["v(outp)"] - data["v(outn)"], 0.0, "rise")
    centres = np.arange(20e-9, t[-1] - WINDOW, WINDOW / 2)
    freq = []
    for c in centres:
        inside = osc[(osc > c - WINDOW / 2) & (osc < c + WINDOW / 2)]
        if inside.size < 10:
            raise measure.MeasureError("too few crossings in a window")
        freq.append((inside.size - 1) / (inside[-1] - inside[0]))
    freq = np.array(freq)
    # before the switch: the windows that end by 50 ns and start after the VCO's start-up (20 ns)
    before = freq[(centres >= 20e-9 + WINDOW / 2) & (centres <= SWITCH - WINDOW / 2)].mean()
    after = freq[-3:].mean()
    step = after - before
    share = (freq - before) / step
    t10 = np.interp(0.1, share[centres > SWITCH], centres[centres > SWITCH])
    t90 = np.interp(0.9, share[centres > SWITCH], centres[centres > SWITCH])
    print(f"fine_step_mhz = {step / 1e6:.4g}")
    print(f"fine_ramp_ns = {(t90 - t10) * 1e9:.4g}")
    print(f"f_before_ghz = {before / 1e9:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
