#!/usr/bin/env python3
"""Size the loop filter from a measured detector gain and oscillator gain, and print the loop
that it gives (the design centre: crossover 2.5 MHz, zero at 0.6 MHz, C2 pole at
10 MHz, so that the closed loop is 3 dB down near 3.9 MHz with about 60 degrees of margin), and
the loop while geared (pump current x9, R over GEAR_R).

    python3 model/size_filter.py --kpd-ua 2.2 --kvco-mhz 150 [--td-ns 1.0]
    python3 model/size_filter.py --params build/runs/blocks_tt/params.json --kvco-mhz 164

With --params, K_pd is the gear-0 slope at 27 C of a parameter set written by bench blocks.
"""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import linear  # noqa: E402

GEAR_CURRENT = 9.0
GEAR_R = 3.45     # R over R in gear: netlist/loop_filter.sp gives R/3.3 to R/3.6 over the corners


def measured_kpd(path):
    """The gear-0 detector gain at 27 C from a parameter set (A/rad)."""
    params = json.loads(Path(path).read_text())
    temps = params.get("temps_c", [-40.0, 27.0, 125.0])
    return params["sspd"]["kpd_a_per_rad"][temps.index(27.0)][0]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--kpd-ua", type=float, help="detector gain, uA/rad")
    source.add_argument("--params", help="a parameter set of bench blocks (its gear-0 gain at 27 C)")
    parser.add_argument("--kvco-mhz", type=float, required=True, help="oscillator gain, MHz/V (its magnitude)")
    parser.add_argument("--td-ns", type=float, default=1.0, help="pump delay after the sampling edge, ns")
    parser.add_argument("--fc-mhz", type=float, default=2.5)
    parser.add_argument("--zero-ratio", type=float, default=2.5 / 0.6)
    parser.add_argument("--pole-ratio", type=float, default=4.0)
    args = parser.parse_args()

    # the design centre
    kpd = args.kpd_ua * 1e-6 if args.kpd_ua is not None else measured_kpd(args.params)
    kvco, td = args.kvco_mhz * 1e6, args.td_ns * 1e-9
    r, c1, c2 = linear.size_filter(kpd, kvco, args.fc_mhz * 1e6, args.zero_ratio, args.pole_ratio)
    print(f"kpd_ua = {kpd * 1e6:.4g}")
    print(f"r_kohm = {r / 1e3:.4g}")
    print(f"r_gear_kohm = {r / GEAR_R / 1e3:.4g}")
    print(f"c1_pf = {c1 * 1e12:.4g}")
    print(f"c2_pf = {c2 * 1e12:.4g}")
    print(f"bw_mhz = {linear.bandwidth_3db(kpd, kvco, r, c1, c2, td) / 1e6:.4g}")
    print(f"pm_deg = {linear.phase_margin_deg(kpd, kvco, r, c1, c2, td):.4g}")

    # the same loop while geared
    kpd_g, r_g = kpd * GEAR_CURRENT, r / GEAR_R
    print(f"bw_gear_mhz = {linear.bandwidth_3db(kpd_g, kvco, r_g, c1, c2, td) / 1e6:.4g}")
    print(f"pm_gear_deg = {linear.phase_margin_deg(kpd_g, kvco, r_g, c1, c2, td):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
