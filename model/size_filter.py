#!/usr/bin/env python3
"""Size the loop filter from a measured detector gain and oscillator gain, and print the loop
that it gives (architecture, section Loop: crossover 2.5 MHz, zero at 0.6 MHz, C2 pole at
10 MHz, so that the closed loop is 3 dB down near 3.9 MHz with about 60 degrees of margin).

    python3 model/size_filter.py --kpd-ua 2.2 --kvco-mhz 150 [--td-ns 1.0]
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import linear  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--kpd-ua", type=float, required=True, help="detector gain, uA/rad")
    parser.add_argument("--kvco-mhz", type=float, required=True, help="oscillator gain, MHz/V (its magnitude)")
    parser.add_argument("--td-ns", type=float, default=1.0, help="pump delay after the sampling edge, ns")
    parser.add_argument("--fc-mhz", type=float, default=2.5)
    parser.add_argument("--zero-ratio", type=float, default=2.5 / 0.6)
    parser.add_argument("--pole-ratio", type=float, default=4.0)
    args = parser.parse_args()
    kpd, kvco, td = args.kpd_ua * 1e-6, args.kvco_mhz * 1e6, args.td_ns * 1e-9
    r, c1, c2 = linear.size_filter(kpd, kvco, args.fc_mhz * 1e6, args.zero_ratio, args.pole_ratio)
    print(f"r_kohm = {r / 1e3:.4g}")
    print(f"c1_pf = {c1 * 1e12:.4g}")
    print(f"c2_pf = {c2 * 1e12:.4g}")
    print(f"bw_mhz = {linear.bandwidth_3db(kpd, kvco, r, c1, c2, td) / 1e6:.4g}")
    print(f"pm_deg = {linear.phase_margin_deg(kpd, kvco, r, c1, c2, td):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
