#!/usr/bin/env python3
"""What a 2-bit pump-gain code set from two counts would leave of the loop's bandwidth, on the
corners' parameter sets (bench blocks' params.json), before such a code is built

    python3 scripts/gain_code.py TT.json SLOW.json FAST.json [--sign -1] [--g0 1] [--ratio 1.1]
                                 [--width 4] [--at 80 80 80]

The count: two counts of 8192 clk_log (f_ref/4) cycles of clk_cnt (VCO/64) after the band search,
at the filter's low and high preset taps, in the band found, at the temperature class's fine start
code; their difference n = (f(low tap) - f(high tap)) 512 / f_ref, about 0.49 MHz a count at
250 MHz. The code: k = clamp(floor(sign (n - at[class]) / width), 0, 3), the pump's gain g0 ratio^k.
sign -1 lowers the gain as the measured slope rises (the plan's compensation of K_vco); sign +1
raises it. A band's code may be set at any measured temperature and then held over every lock point
of that band (model.rows.lock_points), so each point is judged with every code its band can get.

Prints, for each parameter set, the count differences over the bands in use at each temperature,
then the -3 dB bandwidth range and the least phase margin with no code and with the code given.
"""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench" / "logic_tb"))
import closed  # noqa: E402
from model import rows, vco as vco_  # noqa: E402
from model.params import load  # noqa: E402

CYCLES = 8192          # clk_log cycles a count
CLK_LOG_DIV = 4        # clk_log = f_ref / 4
CLK_CNT_DIV = 64       # clk_cnt = f_vco / 64
CODES = 4


def count_difference(p, vco, band, temp):
    """The two counts' difference in band at temp (counts; positive when f falls with vtune)."""
    i = list(p.temps_c).index(temp)
    taps = p.tree["filter"]["taps_v"]
    fine = float(closed.FINE_START[closed.class_of(p, temp)])
    f_low = vco.frequency_hz(band, fine, float(taps["low"][i]), temp)
    f_high = vco.frequency_hz(band, fine, float(taps["high"][i]), temp)
    per_count = float(p.tree["f_ref_hz"]) / CLK_LOG_DIV / CYCLES * CLK_CNT_DIV
    return (f_low - f_high) / per_count


def code(n, at, width, sign):
    """The code read from a count difference n."""
    if width <= 0:
        raise ValueError("the code's width must be positive")
    return min(CODES - 1, max(0, math.floor(sign * (n - at) / width)))


def judge(p, args):
    """(bandwidth range and least margin with no code, the same with the code, counts by temp)."""
    vco = vco_.Vco(p)
    points = rows.lock_points(p)
    bands = sorted({q.band for q in points})
    counts = {t: {b: count_difference(p, vco, b, float(t)) for b in bands} for t in p.temps_c}
    codes = {b: {code(counts[t][b], args.at[closed.class_of(p, float(t))], args.width, args.sign)
                 for t in p.temps_c} for b in bands}
    plain, coded = [], []
    for q in points:
        loop = rows.LinearLoop(p, q, 0)
        plain.append((loop.bandwidth_hz(), loop.phase_margin_deg()))
        kq = loop.kq_c_per_rad
        for k in codes[q.band]:
            loop.kq_c_per_rad = kq * args.g0 * args.ratio ** k
            coded.append((loop.bandwidth_hz(), loop.phase_margin_deg()))
    span = lambda found: (min(f[0] for f in found) / 1e6, max(f[0] for f in found) / 1e6,  # noqa: E731
                          min(f[1] for f in found))
    return span(plain), span(coded), counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="the loop's bandwidth with a gain code set from two counts")
    parser.add_argument("params", nargs="+", help="parameter sets (bench blocks' params.json)")
    parser.add_argument("--sign", type=int, choices=(-1, 1), default=-1)
    parser.add_argument("--g0", type=float, default=1.0, help="gain at code 0, against today's pump")
    parser.add_argument("--ratio", type=float, default=1.1, help="gain ratio of one code step")
    parser.add_argument("--width", type=float, default=4.0, help="counts a code step")
    parser.add_argument("--at", type=float, nargs=3, default=(80.0, 80.0, 80.0),
                        metavar=("COLD", "MID", "HOT"), help="count of code 0's top (sign -1: bottom) by class")
    args = parser.parse_args(argv)
    for path in args.params:
        p = load(path)
        (lo, hi, pm), (clo, chi, cpm), counts = judge(p, args)
        print(f"* {Path(path)}: corner {p.tree.get('corner', '?')}")
        for t, by_band in counts.items():
            print(f"*   {t:g} C: counts {min(by_band.values()):.1f} .. {max(by_band.values()):.1f} "
                  f"over bands {min(by_band)} .. {max(by_band)}")
        for name, value in (("bw_min_mhz_no_code", lo), ("bw_max_mhz_no_code", hi), ("pm_min_deg_no_code", pm),
                            ("bw_min_mhz_code", clo), ("bw_max_mhz_code", chi), ("pm_min_deg_code", cpm)):
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
