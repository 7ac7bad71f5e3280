#!/usr/bin/env python3
"""The blocks at the crossings.

    python3 scripts/crossings.py --out build/runs/crossings [--jobs 1] [--doc doc/crossings.md]
        [--bench bench/pfd.sp ...] [--crossing A ...] [--judge-only]

Runs each block's own bench once at each crossing of CROSSINGS that the specification's ranges
allow (one ngspice a run, --jobs runs at a time, one run folder a crossing and bench under
--out), checks every figure of CHECKS against its budget, and writes doc/crossings.md from the
run folders under --out: a table a bench, each figure with its budget, pass or FAIL, the CPU
time, and a line of what was seen for each failure. A run that crashes or times out, or a
checked figure that is not printed, is a FAIL; a run that is not in --out is "not run".
--bench and --crossing run a part only; --judge-only runs nothing and judges the logs there.
"""

import argparse
import ast
import concurrent.futures
import json
import math
import resource
import subprocess
import sys
import time
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from haglo import corners, ngspice  # noqa: E402
import sim  # noqa: E402

Point = namedtuple("Point", "process passives vdd temp why")

# the crossings of the specification's ranges: slow and cold; fast and hot at the low supply;
# passives against transistors, each at the supply and temperature that are worst for most blocks
CROSSINGS = {
    "A": Point("ss", "typ", 1.14, -40.0, "slow and cold at the low supply: the least overdrive, "
               "the least leakage to hold a floating node"),
    "B": Point("ff", "typ", 1.14, 125.0, "fast and hot at the low supply: the most leakage, "
               "the least headroom for fast devices"),
    "C": Point("ss", "bcs", 1.14, 125.0, "slow transistors with fast passives, hot at the low "
               "supply: the least gain, speed and start-up margin (the coil's Q is lowest hot) "
               "against the shortest RC times (dead zone, reset delay, ramps)"),
    "D": Point("ff", "wcs", 1.26, -40.0, "fast transistors with slow passives, cold at the high "
               "supply: the fastest edges against the longest RC times (races in the TSPC "
               "dividers and the PFD's reset, the pulse's hold margin, the longest dead zone)"),
}

# run: {crossing: (vdd, temp, why)} where another point of C or D is worse for that block
WORST = {
    "vco": {"D": (1.14, 125.0, "the most capacitance, hot: the top band at its lowest "
                                        "(range_high); start-up is easy with fast transistors")},
    "vco_fine_step": {"D": (1.14, 125.0, "as bench/vco.sp")},
    "loop_filter": {"D": (1.26, 125.0, "fast and hot at the high supply: the most "
                                                "leakage onto C1 and C2 in standby")},
}

# a run: its block, deck, time limit in minutes, --param overrides, whether it writes raw
# vectors and which script then reads them, and its checks
Bench = namedtuple("Bench", "block deck minutes params raw post checks", defaults=((), False, None, ()))

# a check: the figure shown, the expression judged (of the deck's figures, vdd and temp), its
# least and most value (None: open; both None: shown, not judged), the budget and where it
# stands, an optional condition on vdd and temp, and the item of signoff/pending that already
# lists a miss of it
Check = namedtuple("Check", "figure expr low high budget when listed", defaults=(None, None))


def shown(figure, note):
    return Check(figure, figure, None, None, note)


WINDOW = "the window 0.25 .. 0.95 V x vdd/1.2 (README Ports, win_comp)"

BENCHES = {
    "bias": Bench("bias", "bench/bias.sp", 10, checks=(
        Check("i_vco_ramp_ua", "i_vco_ramp_ua / i_vco_ua", 0.95, 1.05,
              "starts from the supply ramp alone: the current of the restart after pd"),
        Check("tup_pd_vco_ns", "tup_pd_vco_ns", None, 500,
              "restarts within 0.5 us of pd falling (ib_vco at half its current)"),
        Check("st_run_mv", "st_run_mv", None, 100, "start-up leg released: st below 0.1 V"),
        Check("i_vco_pd_ua", "i_vco_pd_ua", None, 1.0, "off with pd = 1 (README Ports, pd)"),
        Check("vptat_v", "vptat_v", None, "0.53 * vdd / 1.2", "class cold at -40 C: below win_comp's "
              "vptat threshold 0.53 V x vdd/1.2 (README Ports, win_comp)", "temp < 0"),
        Check("vptat_v", "vptat_v", "0.70 * vdd / 1.2", None, "class hot at 125 C: above win_comp's "
              "vptat threshold 0.70 V x vdd/1.2 (README Ports, win_comp)", "temp > 100"),
        shown("i_vco_ua", "100 uA at tt (README Ports)"),
        shown("i_ss_ua", "10 uA at tt (README Ports)"),
        shown("p_uw", "480 uW at tt (README Budgets)"),
    )),
    "vco": Bench("vco", "bench/vco.sp", 60, checks=(
        Check("startup_x", "startup_x", 3.0, None, "start-up gm R_p/2 >= 3 (README Budgets: "
              "3.35 at slow)"),
        Check("f_high_ghz", "f_high_ghz", 4.1, None, "row range_high: >= 4.1 GHz (band 0, vtune "
              "0.25 V, fine code 7)"),
        Check("f_low_ghz", "f_low_ghz", None, 3.9, "row range_low: <= 3.9 GHz (band 31, vtune "
              "0.95 V, fine code 7)"),
        Check("overlap_pct", "overlap_pct", 30, None, "row band_overlap: >= 0.3 of a step (bands "
              "15 and 16)"),
        Check("cb4g", "cb4g", 7, 23, "the band of 4 GHz at vtune 0.6 V inside the logic's default "
              "code window 7 .. 23 (README Register map)"),
        Check("kvco_mhzv", "kvco_mhzv", 0, None, "f falls as vtune rises (README Ports, vco)"),
        Check("fine_mhz", "fine_mhz", 0, None, "a fine unit in lowers f (README Ports, fb)"),
        Check("fine_mhz_at_4g1", "fine_mhz_at_4g1", None, 1.2, "fine unit about 1 MHz (README "
              "Budgets), at most 1.2 MHz at 4.1 GHz"),
        Check("ramp_ns", "ramp_ns", 1000, None, "a fine unit's C ramps 10 .. 90 % in 1.9 us at tt, "
              "1.35 us at fast (README Ports); at least 1 us for the ramp error"),
        Check("tc_mhzc", "abs(tc_mhzc)", None, 0.3, "the tank's coefficient <= 0.3 MHz/C "
              "(-40 .. 125 C at the crossing's process and supply)", listed="vco_tank_coefficient"),
        shown("amp_pk_v", "0.45 V peak a side at tt, 0.42 .. 0.48 over the corners (README)"),
        shown("i_vco_ma", "7.2 mA at tt (README Budgets)"),
        shown("step_avg_mhz", "about 28 MHz (README Budgets)"),
    )),
    "vco_buf": Bench("vco_buf", "bench/vco_buf.sp", 30, checks=(
        Check("f_d2_ghz / ftank_ghz", "f_d2_ghz / ftank_ghz", 0.499, 0.501,
              "the buffer drives cml_div2, which divides the running tank by 2"),
        shown("ftank_ghz", "band 16, fine code 7, vtune 0.6 V"),
        shown("vbuf_pk_v", "0.30 V peak a side at tt (README Ports)"),
        shown("vbuf_cmdrop_v", "common mode vdd - 0.28 V at tt (README Ports)"),
        shown("cin_ff", "28.6 fF a side on the tank (README Ports, vco)"),
        shown("i_buf_ma", "1.95 mA at tt (README Budgets)"),
    )),
    "vco_fine_step": Bench("vco", "bench/vco_fine_step.sp", 90, raw=True, post="scripts/fine_step.py",
                           checks=(
        Check("fine_step_mhz", "-fine_step_mhz", 0, 1.2, "a unit in lowers f, about 1 MHz (README "
              "Budgets), at most 1.2 MHz"),
        Check("fine_ramp_ns", "fine_ramp_ns", 1000, None, "f ramps 10 .. 90 % in at least 1 us "
              "(README Ports, vco: 1.35 us at fast)"),
    )),
    "ref_buf": Bench("ref_buf", "bench/ref_buf.sp", 30, checks=(
        Check("pulse_ns", "pulse_ns", 0.75, 1.25, "pulse two clk2g cycles (README Ports), not "
              "one or three: 1 ns less its two gate paths' skew"),
        Check("hold_margin_ps", "hold_margin_ps", 300, None, "pulse ends at least 300 ps before "
              "the track edge (README Ports); clk2g's first edge 250 ps after refin's"),
        shown("pulse_start_ps", "from the sampling edge to the pulse: the first clk2g edge after "
              "it, or the next one where the flip-flop's setup misses it"),
        Check("refb_skew_ps", "abs(refb_skew_ps)", None, 3.5, "refb within 3.5 ps of ref "
              "(README Ports)"),
        shown("tsamp_ps", "ref falls 144 ps after refin at tt (README Ports)"),
        shown("refd_ps", "125 ps after refin at tt (README Ports)"),
        shown("power_uw", "ref_buf + sspd 0.52 mW at tt (README Budgets)"),
    )),
    "sspd": Bench("sspd", "bench/sspd.sp", 30, checks=(
        Check("kpd_ua_per_rad", "kpd_ua_per_rad", 1.36, 2.64, "inside the span of tt, slow and "
              "fast at -40/27/125 C, 1.36 .. 2.64 uA/rad (README Results), which the model's "
              "bandwidth rows cover", listed="sspd_gain_spread"),
        Check("gear_ratio", "gear_ratio", 9, 10, "x9 to x10 in gear (README Results)"),
        Check("clip_ratio", "clip_ratio", 1, None, "clip >= K_pd sin(2 pi 40 ps/T_vco), gear 0",
              listed="sspd_clip_cold"),
        Check("clip_gear_ratio", "clip_gear_ratio", 1, None, "clip >= K_pd sin(2 pi 40 ps/T_vco), "
              "gear 1", listed="sspd_clip_cold"),
        Check("static_error_ps", "abs(static_error_ps)", None, 2, "offset at the lock phase within "
              "2 ps at out = 0.6 V (README Results: -89 .. +95 nA, within 1.7 ps)"),
        Check("share_10ns_pct", "share_10ns_pct", 90, None, "at least 90 % of a cycle's charge "
              "into the filter within 10 ns"),
        shown("error_out025_ps", "+8.6 ps at out = 0.25 V (signoff/pending: sspd_offset_window_ends)"),
        shown("error_out095_ps", "-9.0 ps at out = 0.95 V (signoff/pending: sspd_offset_window_ends)"),
    )),
    "loop_filter": Bench("loop_filter", "bench/loop_filter.sp", 30, checks=(
        Check("tap_lo_v", "tap_lo_v", "0.25 * vdd / 1.2", "tap_mid_v", "low tap (0.40 V at 1.2 V, "
              "README Ports) inside " + WINDOW + " and below the mid tap"),
        Check("tap_mid_v", "tap_mid_v", "tap_lo_v", "tap_hi_v", "mid tap (0.60 V) between the low "
              "and high taps"),
        Check("tap_hi_v", "tap_hi_v", "tap_mid_v", "0.95 * vdd / 1.2", "high tap (0.68 V) above the "
              "mid tap and inside the window"),
        Check("t_settle_ns", "t_settle_ns", None, 500, "preset settles from 0 V to the high tap "
              "within 5 mV inside the 0.5 us that the logic waits before a count"),
        Check("vt_step_mv", "vt_step_mv", 5, 10, "24 pulses of 10 fC into C1 + C2 (33 pF at tt): "
              "7.3 mV, +-30 % for the capacitors' corners"),
        Check("iso_leak_na", "iso_leak_na", None, 0.5, "standby leakage onto C1 + C2 <= 0.5 nA "
              "(the filter's budget; README Ports: 0.11 nA at 125 C)"),
        Check("i_off_ua", "i_off_ua", None, 20, "ladder off with preset = 0 (README Budgets): the "
              "keeper divider alone, about 10 uA (the ladder draws over 200 uA)"),
        shown("i_ladder_ua", "the ladder, only while preset = 1 (README Budgets)"),
        shown("ripple_mv", "vtune ripple over one reference cycle in the pump train"),
    )),
    "cml_div2": Bench("cml_div2", "bench/cml_div2.sp", 30, checks=(
        Check("f_ratio", "f_ratio", 1.999, 2.001, "divides 4 GHz by 2 (README Ports: 3.4 .. 6.5 "
              "GHz at every crossing)"),
        Check("vd2_pk_v", "vd2_pk_v", 0.15, None, "out 0.15 .. 0.23 V peak a side (README Ports)"),
        shown("vd2_cm_v", "common mode 0.87 .. 1.07 V (README Ports)"),
        shown("i_div_ma", "2.0 mA at tt (README Budgets)"),
    )),
    "cml_div2_4g6": Bench("cml_div2", "bench/cml_div2.sp", 30, params=("fin=4.6e9",), checks=(
        Check("f_ratio", "f_ratio", 1.999, 2.001, "divides 4.6 GHz, the top of the band search, "
              "by 2 (README Ports: 3.4 .. 6.5 GHz)"),
        Check("vd2_pk_v", "vd2_pk_v", 0.15, None, "out 0.15 .. 0.23 V peak a side (README Ports)"),
    )),
    "cml2cmos": Bench("cml2cmos", "bench/cml2cmos.sp", 30, checks=(
        Check("f_ratio", "f_ratio", 1.999, 2.001, "clk2g at 4 GHz / 2"),
        Check("fdiv_ratio", "fdiv_ratio", 15.99, 16.01, "tspc_div8 counts clk2g: fdiv at 4 GHz / 16"),
        Check("duty_pct", "duty_pct", 47.6, 50.1, "duty 47.6 .. 50.1 % (README Ports)"),
        Check("vclk_hi_v", "vclk_hi_v / vdd", 0.9, None, "CMOS out: high above 0.9 vdd"),
        Check("vclk_lo_v", "vclk_lo_v / vdd", None, 0.1, "CMOS out: low below 0.1 vdd"),
        shown("i_cvt_ma", "0.36 mA at tt (README Budgets)"),
    )),
    "cml2cmos_4g6": Bench("cml2cmos", "bench/cml2cmos.sp", 30, params=("fin=4.6e9",), checks=(
        Check("f_ratio", "f_ratio", 1.999, 2.001, "clk2g at 4.6 GHz / 2 (top of the band search)"),
        Check("fdiv_ratio", "fdiv_ratio", 15.99, 16.01, "fdiv at 4.6 GHz / 16"),
        Check("vclk_hi_v", "vclk_hi_v / vdd", 0.9, None, "CMOS out: high above 0.9 vdd"),
        Check("vclk_lo_v", "vclk_lo_v / vdd", None, 0.1, "CMOS out: low below 0.1 vdd"),
    )),
    "tspc_div8": Bench("tspc_div8", "bench/tspc_div8.sp", 30, checks=(
        Check("f_out_mhz", "f_out_mhz", 249.5, 250.5, "divides 2 GHz by 8"),
        Check("tpd_ps", "tpd_ps", 0, 500, "first out edge on the next rising clk edge after a "
              "release with clk high: within one input cycle (500 ps)"),
        Check("tpd_late_ps", "tpd_late_ps", 0, 500, "the same after a release with clk low"),
        Check("tpd_ps - tpd_late_ps", "abs(tpd_ps - tpd_late_ps)", None, 100, "the same edge after "
              "both releases (one cycle late would differ by 500 ps)"),
        Check("vout_rst_max_v", "vout_rst_max_v / vdd", None, 0.1, "out held low in reset"),
        Check("f_cnt_mhz", "f_cnt_mhz", 62.3, 62.7, "the tspc_div4 behind it divides by 4"),
        shown("i_ma", "0.053 mA at tt (README Budgets)"),
    )),
    "tspc_div4": Bench("tspc_div4", "bench/tspc_div4.sp", 30, checks=(
        Check("f_out_mhz", "f_out_mhz", 62.3, 62.7, "divides 250 MHz by 4 (README Ports: about "
              "62.5 MHz)"),
        Check("duty_pct", "duty_pct", 45, 55, "duty 50 % (README Ports)"),
        Check("tpd_ps", "tpd_ps", 0, 2000, "first out edge on the first falling clk edge after "
              "the release, within half a clk cycle"),
        Check("vout_rst_max_v", "vout_rst_max_v / vdd", None, 0.1, "out held low in reset"),
        shown("i_ua", "3.7 uA at tt (README Budgets)"),
    )),
    "pfd": Bench("pfd", "bench/pfd.sp", 30, checks=(
        Check("gain_pd", "gain_pd", 0.9, 1.1, "linear: width difference over offset 1 from +-2 ns"),
        Check("treset_ps", "treset_ps", 282, 576, "t_reset 282 .. 576 ps (README Ports), the span "
              "the model's parameter sets cover"),
        Check("up_hold_max_v", "max(up_hold_max_v, dn_hold_max_v) / vdd", None, 0.1,
              "rstn low holds both flip-flops clear (README Ports)"),
        Check("rel_lead_ps", "rel_lead_ps", 0, None, "rstn rises before the delayed reference "
              "edge after the release"),
        Check("rel_a_diff_ps", "max(abs(rel_a_diff_ps), abs(rel_b_diff_ps), abs(rel_c_diff_ps), "
              "abs(rel_d_diff_ps))", None, 500, "the first pair after the release is paired at "
              "every /8 phase: up and dn widths within two VCO periods (the /2's parity moves the "
              "first divided edge by one; a stale UP would differ by ns)"),
    )),
    "fll_pump": Bench("fll_pump", "bench/fll_pump.sp", 30, checks=(
        Check("dz_ns", "dz_ns", 1.25, 2.6, "dead zone at least 1.25 ns, and under the 2.6 ns offset "
              "that must pump (README Ports: 1.52 .. 2.48 ns)"),
        Check("treset_ps, dz_ns", "treset_ps / 1000 + 0.725 - 0.7 * dz_ns", None, 0,
              "t_reset + T_vco/2 (125 ps) + re-phase (500 ps) + skew drift (100 ps) <= 0.7 DZ",
              listed="pfd_deadzone_budget"),
        Check("q_lock_fc", "abs(q_lock_fc)", None, 1, "no charge in lock"),
        Check("q_under_fc", "abs(q_under_fc)", None, 1, "no charge at a 1 ns offset, under DZ"),
        Check("q_en0_fc", "abs(q_en0_fc)", None, 1, "no charge with en = 0"),
        Check("q_up_2p6_fc", "min(q_up_2p6_fc, q_dn_2p6_fc)", 1, None, "charge of the right sign "
              "at a 2.6 ns offset, UP and DN"),
        Check("i_up_ua", "min(i_up_ua, i_dn_ua)", 9, None, "up sinks, dn sources 9 .. 28 uA "
              "(README Ports)"),
        Check("i_up_ua", "max(i_up_ua, i_dn_ua)", None, 28, "the same, upper end"),
        Check("act_quiet_v", "act_quiet_v / vdd", None, 0.1, "act low under DZ"),
        Check("act_pre_clr_v", "min(act_pre_clr_v, act_dn_v, act_en0_v) / vdd", 0.9, None,
              "act set and latched by UP, by DN, and with en = 0 (README Ports)"),
        Check("act_held_v", "act_held_v / vdd", None, 0.1, "act cleared by act_clr, and held "
              "clear until the next pulse beyond DZ"),
        Check("act_reset_v", "act_reset_v / vdd", 0.9, None, "act set again by that pulse"),
        shown("leak_na", "1.3 (tt) to 6.0 nA (fast) at 125 C (signoff/pending: fll_pump_leak)"),
    )),
    "win_comp": Bench("win_comp", "bench/win_comp.sp", 30, checks=(
        Check("lo_rise_v", "lo_rise_v - 0.25 * vdd / 1.2", -0.025, 0.025, "V_lo 0.25 V x vdd/1.2 "
              "(README Ports) within 25 mV"),
        Check("hi_rise_v", "hi_rise_v - 0.95 * vdd / 1.2", -0.025, 0.025, "V_hi 0.95 V x vdd/1.2 "
              "within 25 mV"),
        Check("cold_fall_v", "cold_fall_v - 0.53 * vdd / 1.2", -0.025, 0.025, "vptat's cold "
              "threshold 0.53 V x vdd/1.2 within 25 mV"),
        Check("hot_rise_v", "hot_rise_v - 0.70 * vdd / 1.2", -0.025, 0.025, "vptat's hot threshold "
              "0.70 V x vdd/1.2 within 25 mV"),
        Check("lo_hyst_mv", "min(lo_hyst_mv, hi_hyst_mv, cold_hyst_mv, hot_hyst_mv)", 0, None,
              "hysteresis in each comparator (README Ports: 8.5 .. 17.8 mV)"),
        Check("lo_off_v", "max(lo_off_v, hi_off_v) / vdd", None, 0.1, "lo and hi low with en = 0"),
        shown("i_vdd_ua", "24.6 uA at tt (README Budgets)"),
        shown("i_off_ua", "12 uA with en = 0 at tt (README Budgets)"),
    )),
    "driver": Bench("lane_driver", "bench/driver.sp", 30, checks=(
        Check("duty_pct", "duty_pct", 46, 54, "row duty: 46 .. 54 % (one nominal sample here)"),
        Check("f_ghz", "f_ghz", 3.99, 4.01, "passes the 4 GHz drive"),
        shown("swing_mvpp", "434 mVpp differential at tt (README Ports)"),
        shown("i_drv_ma", "10.6 mA at tt (README Budgets)"),
    )),
    "cold_start": Bench("whole PLL", "bench/cold_start.sp", 30, checks=(
        Check("f_vco_ghz", "f_vco_ghz", 3.4, None, "operating point found, VCO starts: >= 3.4 GHz "
              "(the project's row cold_start)"),
    )),
}


def point(bench, crossing):
    """(process, passives, vdd, temp, why) of one run at one crossing."""
    base = CROSSINGS[crossing]
    vdd, temp, why = WORST.get(bench, {}).get(crossing, (base.vdd, base.temp, base.why))
    return Point(base.process, base.passives, vdd, temp, why)


def tree_state():
    """The commit and the project files that differ from it, as the runs saw them."""
    def git(*args):
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.rstrip() if done.returncode == 0 else "unknown"
    changed = [line[3:] for line in git("status", "--porcelain", "--", "netlist", "bench",
                                        "haglo").splitlines() if line.strip()]
    return git("rev-parse", "--short", "HEAD"), changed


def run_one(bench, crossing, out, command):
    """Run one bench at one crossing into its folder; write run.json beside its log."""
    spec = BENCHES[bench]
    where = point(bench, crossing)
    folder = Path(out) / crossing / bench
    stem = Path(spec.deck).stem
    folder.mkdir(parents=True, exist_ok=True)
    commit, changed = tree_state()
    stamp = {"bench": bench, "crossing": crossing, "point": list(where[:4]),
             "params": list(spec.params), "command": command, "commit": commit, "changed": changed,
             "started": time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime()), "error": None}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # assemble the deck at the point and run it; then its own post-processing, if any
    try:
        header = corners.header(where.process, where.passives, where.vdd, where.temp)
        text = sim.assemble(ROOT / spec.deck, header + ".option seed=1\n", list(spec.params))
        ngspice.run(text, folder, stem, minutes=spec.minutes, raw=spec.raw)
        if spec.post:
            post = subprocess.run([sys.executable, str(ROOT / spec.post),
                                   str(folder / f"{stem}.raw")],
                                  capture_output=True, text=True, timeout=600)
            (folder / "post.log").write_text(post.stdout + post.stderr)
            if post.returncode != 0:
                raise ngspice.SimulationError(f"{spec.post} exit {post.returncode}: "
                                              f"{(post.stderr.strip().splitlines() or [''])[-1]}")
            (folder / f"{stem}.raw").unlink()
    except (ngspice.SimulationError, SystemExit, RuntimeError, OSError,
            subprocess.TimeoutExpired) as error:
        stamp["error"] = str(error).replace(str(ROOT) + "/", "")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    stamp["cpu_s"] = round((after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime), 1)
    (folder / "run.json").write_text(json.dumps(stamp, indent=1) + "\n")
    return stamp


def evaluate(expr, figures, where):
    """The value of a check's expression; KeyError names a figure the run did not print."""
    names = {node.id for node in ast.walk(ast.parse(expr, mode="eval")) if isinstance(node, ast.Name)}
    scope = {"vdd": where.vdd, "temp": where.temp, "abs": abs, "min": min, "max": max}
    missing = sorted(names - set(scope) - set(figures))
    if missing:
        raise KeyError(", ".join(missing))
    value = eval(expr, {"__builtins__": {}}, {**scope, **figures})  # the project's own expressions
    if not math.isfinite(value):
        raise ValueError(f"{expr} is not finite")
    return float(value)


def limits(check, figures, where):
    """(least, most) of a check at the point; a limit given as an expression is evaluated."""
    return tuple(None if x is None else evaluate(x, figures, where) if isinstance(x, str) else float(x)
                 for x in (check.low, check.high))


def judge_checks(checks, figures, where):
    """[(check, value or None, verdict, note)] for every check that applies at the point;
    verdict is True, False, or None for a figure that is shown and not judged."""
    results = []
    for check in checks:
        if check.when and not eval(check.when, {"__builtins__": {}}, {"vdd": where.vdd, "temp": where.temp}):
            continue
        try:
            value = evaluate(check.expr, figures, where)
            low, high = limits(check, figures, where)
        except KeyError as error:
            results.append((check, None, False, f"{error.args[0]} not printed"))
            continue
        except (ValueError, ZeroDivisionError, TypeError) as error:
            results.append((check, None, False, f"{check.expr}: {error}"))
            continue
        if low is None and high is None:
            results.append((check, value, None, ""))
            continue
        ok = (low is None or value >= low) and (high is None or value <= high)
        results.append((check, value, ok, "" if ok else f"{check.expr} = {value:.4g}, outside "
                        f"{_range(low, high)} ({check.budget})"))
    return results


def read_run(bench, crossing, out):
    """(stamp, figures, error) of one run folder; stamp None when the run is not there."""
    folder = Path(out) / crossing / bench
    stamp_path = folder / "run.json"
    if not stamp_path.is_file():
        return None, {}, None
    stamp = json.loads(stamp_path.read_text())
    if stamp.get("error"):
        return stamp, {}, stamp["error"]
    log = folder / f"{Path(BENCHES[bench].deck).stem}.log"
    try:
        figures = ngspice.values(ngspice.check_log(log.read_text()))
        post = folder / "post.log"
        if BENCHES[bench].post:
            figures.update(ngspice.values(post.read_text()))
    except (OSError, ngspice.SimulationError) as error:
        return stamp, {}, str(error)
    return stamp, figures, None


def judge(bench, crossing, out):
    """One run's verdict: 'pass', 'FAIL' or 'not run', its check results and notes."""
    stamp, figures, error = read_run(bench, crossing, out)
    if stamp is None:
        return "not run", [], [], None
    if error:
        return "FAIL", [], [f"did not run to its end: {error.splitlines()[0][:200]}"], stamp
    results = judge_checks(BENCHES[bench].checks, figures, point(bench, crossing))
    notes = [note + (f"; listed in signoff/pending as {check.listed}" if check.listed else "")
             for check, _, ok, note in results if ok is False]
    judged = [ok for _, _, ok, _ in results if ok is not None]
    return ("pass" if judged and all(judged) else "FAIL"), results, notes, stamp


def _range(low, high):
    """A check's range as text; limits are numbers or expressions."""
    text = [f"{x:.4g}" if isinstance(x, (int, float)) else x for x in (low, high)]
    if low is not None and high is not None:
        return f"{text[0]} .. {text[1]}"
    if low is None and high is None:
        return "shown"
    return f">= {text[0]}" if low is not None else f"<= {text[1]}"


def _cell(verdict):
    """A run's verdict and CPU time for the summary table."""
    name, _, _, stamp = verdict
    if stamp is None:
        return name
    return ("**FAIL**" if name == "FAIL" else name) + f", {stamp['cpu_s']:.0f} s"


def write_doc(path, out, command):
    """doc/crossings.md from the run folders under out; returns (runs, passes, fails, not run)."""
    count = {"pass": 0, "FAIL": 0, "not run": 0}
    cpu_total = 0.0
    stamps = []
    body = []
    summary = ["| Block | Bench | " + " | ".join(CROSSINGS) + " |", "|---|---|" + "---|" * len(CROSSINGS)]
    for bench, spec in BENCHES.items():
        verdicts = {x: judge(bench, x, out) for x in CROSSINGS}
        summary.append(f"| {spec.block} | {spec.deck}" + "".join(f" --param {p}" for p in spec.params)
                       + " | " + " | ".join(_cell(verdicts[x]) for x in CROSSINGS) + " |")
        body += [f"### {spec.block}: {spec.deck}" + (f" ({bench})" if bench != Path(spec.deck).stem else ""), ""]
        if spec.params:
            body += [f"Run with {', '.join('--param ' + p for p in spec.params)}.", ""]
        body += ["| Figure | Budget | " + " | ".join(CROSSINGS) + " |",
                 "|---|---|" + "---|" * len(CROSSINGS)]
        for i, check in enumerate(spec.checks):
            cells = []
            for x in CROSSINGS:
                verdict, results, _, _ = verdicts[x]
                mine = [r for r in results if r[0] is check]
                if verdict == "not run":
                    cells.append("not run")
                elif not results:
                    cells.append("FAIL: no figures")
                elif not mine:
                    cells.append("(not at this temperature)")
                else:
                    _, value, ok, _ = mine[0]
                    text = "not printed" if value is None else f"{value:.4g}"
                    cells.append(text + {True: " pass", False: " **FAIL**", None: ""}[ok])
            expr = "" if check.expr == check.figure else f" ({check.expr})"
            body.append(f"| {check.figure}{expr} | {_range(check.low, check.high)}: {check.budget} | "
                        + " | ".join(cells) + " |")
        body.append("| CPU time | | " + " | ".join(
            "" if verdicts[x][3] is None else f"{verdicts[x][3]['cpu_s']:.0f} s" for x in CROSSINGS) + " |")
        body.append("| Result | | " + " | ".join(
            verdicts[x][0] if verdicts[x][0] != "FAIL" else "**FAIL**" for x in CROSSINGS) + " |")
        body.append("")
        for x in CROSSINGS:
            verdict, _, notes, stamp = verdicts[x]
            count[verdict] += 1
            if stamp:
                cpu_total += stamp["cpu_s"]
                stamps.append(stamp)
            for note in notes:
                body.append(f"- {x}: {note}.")
        if any(verdicts[x][2] for x in CROSSINGS):
            body.append("")

    # the points, the tree the runs saw, and the totals
    lines = ["# The blocks at the crossings", "",
             f"Generated by scripts/crossings.py (`{command}`); do not edit it by hand.", "",
             "Each block's own bench ran once at each crossing below, outside CI, on the schematic "
             "view (one ngspice a run, the kit's models at the point, a 1 Tohm shunt on every node "
             "as in the sign-off runs). A run that did not end, or a checked figure that the bench "
             "did not print, is a FAIL; a run that is not in the run folder is marked not run.", "",
             "| Crossing | Transistors | Passives | Supply | Temperature | Why this point |",
             "|---|---|---|---|---|---|"]
    for x, p in CROSSINGS.items():
        lines.append(f"| {x} | {p.process} | {p.passives} | {p.vdd:g} V | {p.temp:g} C | {p.why} |")
    lines.append("")
    for bench, moved in WORST.items():
        for x, (vdd, temp, why) in moved.items():
            lines.append(f"- {BENCHES[bench].deck} runs {x} at {vdd:g} V and {temp:g} C: {why}.")
    commands = sorted({s.get("command", "unknown") for s in stamps})
    if commands:
        lines += ["", "The runs in the folder were made by:", "", *[f"    {c}" for c in commands]]
    commits = sorted({s["commit"] for s in stamps})
    changed = sorted({c for s in stamps for c in s["changed"]})
    lines += ["", f"The runs saw commit {', '.join(commits) or 'none'}"
              + (f", with these files changed from it: {', '.join(changed)}." if changed else "."), ""]
    runs = sum(count.values())
    lines += [f"Runs: {runs}; pass: {count['pass']}; FAIL: {count['FAIL']}; not run: "
              f"{count['not run']}. CPU time of the runs in the folder: {cpu_total / 60:.1f} minutes "
              "of one core.", "", *summary, "", "## The benches", ""]
    Path(path).write_text("\n".join(lines + body).rstrip("\n") + "\n")
    return count, cpu_total


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--out", default="build/runs/crossings")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--bench", action="append", help="run this bench only (repeatable)")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS))
    parser.add_argument("--judge-only", action="store_true", help="run nothing; judge the logs in --out")
    args = parser.parse_args()
    for bench in args.bench or []:
        if bench not in BENCHES:
            parser.error(f"no checks for {bench}")

    # run the selected benches at the selected crossings
    command = "python3 scripts/crossings.py " + " ".join(sys.argv[1:])
    if not args.judge_only:
        jobs = [(b, x) for b in (args.bench or BENCHES) for x in (args.crossing or CROSSINGS)]
        with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
            futures = {pool.submit(run_one, b, x, args.out, command): (b, x) for b, x in jobs}
            for future in concurrent.futures.as_completed(futures):
                stamp = future.result()
                verdict = judge(stamp["bench"], stamp["crossing"], args.out)[0]
                print(f"* {stamp['crossing']} {stamp['bench']}: {verdict}, {stamp['cpu_s']:.0f} s",
                      flush=True)

    # judge every run folder and write the document
    count, cpu = write_doc(args.doc, args.out, command.strip())
    print(f"pass = {count['pass']}")
    print(f"fail = {count['FAIL']}")
    print(f"not_run = {count['not run']}")
    print(f"cpu_min = {cpu / 60:.1f}")
    return 0 if count["FAIL"] == 0 and count["not run"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
