#!/usr/bin/env python3
"""The blocks at the crossings.

    python3 scripts/crossings.py --out build/runs/crossings [--jobs 1] [--doc doc/crossings.md]
        [--bench pfd ...] [--crossing A ...] [--judge-only]

Runs each block's own bench once at each crossing of CROSSINGS that the specification's ranges
allow (one ngspice a run, --jobs runs at a time, one run folder a crossing and bench under
--out), checks every figure of CHECKS against its budget, and writes doc/crossings.md from the
run folders under --out: a table a bench, each figure with its budget, pass or FAIL, the CPU
time, and a line of what was seen for each failure. A run that crashes or times out, or a
checked figure that is not printed, is a FAIL; a run that is not in --out is "not run".
--bench and --crossing run a part only; --judge-only runs nothing and judges the logs there.

The Python benches, loop and check (bench/loop.py, bench/check.py: 13 to 20 minutes of CPU each),
run only when named by --bench: their own main() with the crossing added to haglo.corners.CORNERS
as its corner, their runs in the folder's sim/, as many ngspice at once as the bench itself
starts. A bench that exits non-zero is a FAIL, its printed figures still judged.

A bench with no run in --out keeps its section and summary row from the document as it stood
(--doc), and the document quotes what that one said of those runs.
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
# vectors and which script then reads them, its checks, and a line on what it simulates
Bench = namedtuple("Bench", "block deck minutes params raw post checks note",
                   defaults=((), False, None, (), ""))

# a check: the figure shown, the expression judged (of the deck's figures, vdd and temp), its
# least and most value (None: open; both None: shown, not judged), the budget and where it
# stands, an optional condition on vdd and temp, and the item of signoff/pending that already
# lists a miss of it
Check = namedtuple("Check", "figure expr low high budget when listed", defaults=(None, None))


def shown(figure, note):
    return Check(figure, figure, None, None, note)


# win_comp's thresholds, V_lo and V_hi, at the crossing's supply and temperature
V_LO = "v_lo_114_v if vdd < 1.2 else v_lo_126_v"
V_HI = "v_hi_114_v if vdd < 1.2 else v_hi_126_v"
TC_MV_PER_C = (-1.4, -0.6)   # bench win_comp's tolerance on the thresholds' slope
SUPPLY_V = 0.005             # and on their shift over 1.14 .. 1.26 V
WINDOW_SHOWN = ("printed, not judged: the thresholds follow the pMOS threshold over process by "
                "design, and the varactors' K_vco window at the crossing, which they must hold, is "
                "not measured here (signoff/pending window_process)")


# the preset taps: their ratios of vref within 5 mV at vref 0.73 V, and their margin inside the
# window at least 5 mV (the README gives neither as a number)
TAP_RATIO = 0.007
TAP_M = 0.005
TAP_WHY = "under one fine unit's step of vtune, 1.03 MHz at up to 170 MHz/V: 6 mV (README)"

BENCHES = {
    "bias": Bench("bias", "bench/bias.sp", 10, checks=(
        Check("i_vco_ramp_ua", "i_vco_ramp_ua / i_vco_ua", 0.95, 1.05,
              "starts from the supply ramp alone: the current of the restart after pd"),
        Check("tup_pd_vco_ns", "tup_pd_vco_ns", None, 500,
              "restarts within 0.5 us of pd falling (ib_vco at half its current)"),
        Check("st_run_mv", "st_run_mv", None, 100, "start-up leg released: st below 0.1 V"),
        Check("i_vco_pd_ua", "i_vco_pd_ua", None, 1.0, "off with pd = 1 (datasheet, Ports, pd)"),
        Check("vptat_v", "vptat_v", None, "0.53 * vdd / 1.2", "class cold at -40 C: below win_comp's "
              "vptat threshold 0.53 V x vdd/1.2 (datasheet, Ports, win_comp)", "temp < 0"),
        Check("vptat_v", "vptat_v", "0.70 * vdd / 1.2", None, "class hot at 125 C: above win_comp's "
              "vptat threshold 0.70 V x vdd/1.2 (datasheet, Ports, win_comp)", "temp > 100"),
        shown("i_vco_ua", "100 uA at tt (datasheet, Ports)"),
        shown("i_ss_ua", "10 uA at tt (datasheet, Ports)"),
        shown("p_uw", "480 uW at tt (datasheet, Budgets)"),
    )),
    "vco": Bench("vco", "bench/vco.sp", 60, checks=(
        Check("startup_x", "startup_x", 3.0, None, "start-up gm R_p/2 >= 3 (datasheet, Budgets: "
              "3.35 at slow)"),
        Check("f_high_ghz", "f_high_ghz", 4.1, None, "row range_high: >= 4.1 GHz (band 0, vtune "
              "0.25 V, fine code 7)"),
        Check("f_low_ghz", "f_low_ghz", None, 3.9, "row range_low: <= 3.9 GHz (band 31, vtune "
              "0.95 V, fine code 7)"),
        Check("overlap_pct", "overlap_pct", 30, None, "row band_overlap: >= 0.3 of a step (bands "
              "15 and 16)"),
        Check("cb4g", "cb4g", 7, 23, "the band of 4 GHz at vtune 0.6 V inside the logic's default "
              "code window 7 .. 23 (datasheet, Register map)"),
        Check("kvco_mhzv", "kvco_mhzv", 0, None, "f falls as vtune rises (datasheet, Ports, vco)"),
        Check("fine_mhz", "fine_mhz", 0, None, "a fine unit in lowers f (datasheet, Ports, fb)"),
        Check("fine_mhz_at_4g1", "fine_mhz_at_4g1", None, 1.2, "fine unit about 1 MHz (README "
              "Budgets), at most 1.2 MHz at 4.1 GHz"),
        Check("ramp_ns", "ramp_ns", 1000, None, "a fine unit's C ramps 10 .. 90 % in 1.9 us at tt, "
              "1.35 us at fast (datasheet, Ports); at least 1 us for the ramp error"),
        Check("tc_mhzc", "abs(tc_mhzc)", None, 0.3, "the tank's coefficient <= 0.3 MHz/C "
              "(-40 .. 125 C at the crossing's process and supply)", listed="vco_tank_coefficient"),
        shown("amp_pk_v", "0.45 V peak a side at tt, 0.42 .. 0.48 over the corners (README)"),
        shown("i_vco_ma", "7.2 mA at tt (datasheet, Budgets)"),
        shown("step_avg_mhz", "about 28 MHz (datasheet, Budgets)"),
    )),
    "vco_buf": Bench("vco_buf", "bench/vco_buf.sp", 30, checks=(
        Check("f_d2_ghz / ftank_ghz", "f_d2_ghz / ftank_ghz", 0.499, 0.501,
              "the buffer drives cml_div2, which divides the running tank by 2"),
        shown("ftank_ghz", "band 16, fine code 7, vtune 0.6 V"),
        shown("vbuf_pk_v", "0.30 V peak a side at tt (datasheet, Ports)"),
        shown("vbuf_cmdrop_v", "common mode vdd - 0.28 V at tt (datasheet, Ports)"),
        shown("cin_ff", "28.6 fF a side on the tank (datasheet, Ports, vco)"),
        shown("i_buf_ma", "1.95 mA at tt (datasheet, Budgets)"),
    )),
    "vco_fine_step": Bench("vco", "bench/vco_fine_step.sp", 90, raw=True, post="scripts/fine_step.py",
                           checks=(
        Check("fine_step_mhz", "-fine_step_mhz", 0, 1.2, "a unit in lowers f, about 1 MHz (README "
              "Budgets), at most 1.2 MHz"),
        Check("fine_ramp_ns", "fine_ramp_ns", 1000, None, "f ramps 10 .. 90 % in at least 1 us "
              "(datasheet, Ports, vco: 1.35 us at fast)"),
    )),
    "ref_buf": Bench("ref_buf", "bench/ref_buf.sp", 30, checks=(
        Check("pulse_ns", "pulse_ns", 0.75, 1.25, "pulse two clk2g cycles (datasheet, Ports), not "
              "one or three: 1 ns less its two gate paths' skew"),
        Check("hold_margin_ps", "hold_margin_ps", 300, None, "pulse ends at least 300 ps before "
              "the track edge (datasheet, Ports); clk2g's first edge 250 ps after refin's"),
        shown("pulse_start_ps", "from the sampling edge to the pulse: the first clk2g edge after "
              "it, or the next one where the flip-flop's setup misses it"),
        Check("refb_skew_ps", "abs(refb_skew_ps)", None, 3.5, "refb within 3.5 ps of ref "
              "(datasheet, Ports)"),
        shown("tsamp_ps", "ref falls 144 ps after refin at tt (datasheet, Ports)"),
        shown("refd_ps", "125 ps after refin at tt (datasheet, Ports)"),
        shown("power_uw", "ref_buf + sspd 0.52 mW at tt (datasheet, Budgets)"),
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
              "2 ps at out = 0.6 V (bench sspd at the corners, 27 C: 0.01 .. 1.11 ps)"),
        Check("share_10ns_pct", "share_10ns_pct", 90, None, "at least 90 % of a cycle's charge "
              "into the filter within 10 ns"),
        shown("error_out025_ps", "+3.7 .. +7.0 ps at out = 0.25 V at the corners (signoff/pending: sspd_offset_window_ends)"),
        shown("error_out095_ps", "-3.5 .. -4.7 ps at out = 0.95 V at the corners (signoff/pending: sspd_offset_window_ends)"),
    )),
    "loop_filter": Bench("loop_filter", "bench/loop_filter.sp", 30, checks=(
        Check("tap_lo_ratio", "tap_lo_ratio - 0.600", -TAP_RATIO, TAP_RATIO, "hot tap (psel 00) "
              f"0.600 of vref (datasheet, Ports) within {TAP_RATIO}: 5 mV at vref 0.73 V ({TAP_WHY})"),
        Check("tap_mid_ratio", "tap_mid_ratio - 0.788", -TAP_RATIO, TAP_RATIO, "mid tap (psel 01) "
              f"0.788 of vref within {TAP_RATIO}"),
        Check("tap_hi_ratio", "tap_hi_ratio - 0.954", -TAP_RATIO, TAP_RATIO, "cold tap (psel 10) "
              f"0.954 of vref within {TAP_RATIO}"),
        shown("tap_mid11_v", "psel 11: the mid tap"),
        Check("tap_lo_v", "tap_lo_v - vlo_node_v", TAP_M, None, "the hot tap a margin above V_lo's "
              "node: V_lo + m (datasheet, Ports; 0.439 against 0.415 V at tt, 27 C), m at least "
              f"{TAP_M * 1e3:g} mV ({TAP_WHY})"),
        Check("tap_hi_v", "vhi_node_v - tap_hi_v", TAP_M, None, "the cold tap a margin below V_hi's "
              "node: V_hi - m (datasheet, Ports; 0.698 against 0.741 V at tt, 27 C)"),
        shown("vhi_preset_mv", "V_hi's node's largest move as preset switches the taps"),
        shown("vlo_preset_mv", "V_lo's node's, the same"),
        Check("t_settle_ns", "t_settle_ns", None, 768, "preset settles from 0 V to the high tap "
              "within 5 mV inside the 0.77 us (PRESET_CYC, 48 clk_log cycles) that the logic waits "
              "after the class's tap is chosen, before the first count"),
        Check("vt_step_mv", "vt_step_mv", 5, 10, "24 pulses of 10 fC into C1 + C2 (33 pF at tt): "
              "7.3 mV, +-30 % for the capacitors' corners"),
        Check("iso_leak_na", "iso_leak_na", None, 0.5, "standby leakage onto C1 + C2 <= 0.5 nA "
              "(the filter's budget)", listed="crossing_filter_leak"),
        Check("i_off_ua", "i_off_ua", None, 20, "ladder off with preset = 0 (datasheet, Budgets): the "
              "keeper divider alone, about 10 uA (the ladder draws over 200 uA)"),
        shown("i_ladder_ua", "the ladder, only while preset = 1 (datasheet, Budgets)"),
        shown("ripple_mv", "vtune ripple over one reference cycle in the pump train"),
    )),
    "cml_div2": Bench("cml_div2", "bench/cml_div2.sp", 30, checks=(
        Check("f_ratio", "f_ratio", 1.999, 2.001, "divides 4 GHz by 2 (datasheet, Ports: 3.4 .. 6.5 "
              "GHz at every crossing)"),
        Check("vd2_pk_v", "vd2_pk_v", 0.15, None, "out 0.15 .. 0.23 V peak a side (datasheet, Ports)"),
        shown("vd2_cm_v", "common mode 0.87 .. 1.07 V (datasheet, Ports)"),
        shown("i_div_ma", "2.0 mA at tt (datasheet, Budgets)"),
    )),
    "cml_div2_4g6": Bench("cml_div2", "bench/cml_div2.sp", 30, params=("fin=4.6e9",), checks=(
        Check("f_ratio", "f_ratio", 1.999, 2.001, "divides 4.6 GHz, the top of the band search, "
              "by 2 (datasheet, Ports: 3.4 .. 6.5 GHz)"),
        Check("vd2_pk_v", "vd2_pk_v", 0.15, None, "out 0.15 .. 0.23 V peak a side (datasheet, Ports)"),
    )),
    "cml2cmos": Bench("cml2cmos", "bench/cml2cmos.sp", 30, checks=(
        Check("f_ratio", "f_ratio", 1.999, 2.001, "clk2g at 4 GHz / 2"),
        Check("fdiv_ratio", "fdiv_ratio", 15.99, 16.01, "tspc_div8 counts clk2g: fdiv at 4 GHz / 16"),
        Check("duty_pct", "duty_pct", 47.6, 50.1, "duty 47.6 .. 50.1 % (datasheet, Ports)"),
        Check("vclk_hi_v", "vclk_hi_v / vdd", 0.9, None, "CMOS out: high above 0.9 vdd"),
        Check("vclk_lo_v", "vclk_lo_v / vdd", None, 0.1, "CMOS out: low below 0.1 vdd"),
        shown("i_cvt_ma", "0.36 mA at tt (datasheet, Budgets)"),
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
        shown("i_ma", "0.053 mA at tt (datasheet, Budgets)"),
    )),
    "tspc_div4": Bench("tspc_div4", "bench/tspc_div4.sp", 30, checks=(
        Check("f_out_mhz", "f_out_mhz", 62.3, 62.7, "divides 250 MHz by 4 (datasheet, Ports: about "
              "62.5 MHz)"),
        Check("duty_pct", "duty_pct", 45, 55, "duty 50 % (datasheet, Ports)"),
        Check("tpd_ps", "tpd_ps", 0, 2000, "first out edge on the first falling clk edge after "
              "the release, within half a clk cycle"),
        Check("vout_rst_max_v", "vout_rst_max_v / vdd", None, 0.1, "out held low in reset"),
        shown("i_ua", "3.7 uA at tt (datasheet, Budgets)"),
    )),
    "pfd": Bench("pfd", "bench/pfd.sp", 30, checks=(
        Check("gain_pd", "gain_pd", 0.9, 1.1, "linear: width difference over offset 1 from +-2 ns"),
        Check("treset_ps", "treset_ps", 282, 576, "t_reset 282 .. 576 ps (datasheet, Ports), the span "
              "the model's parameter sets cover"),
        Check("up_hold_max_v", "max(up_hold_max_v, dn_hold_max_v) / vdd", None, 0.1,
              "rstn low holds both flip-flops clear (datasheet, Ports)"),
        Check("rel_lead_ps", "rel_lead_ps", 0, None, "rstn rises before the delayed reference "
              "edge after the release"),
        Check("rel_a_diff_ps", "max(abs(rel_a_diff_ps), abs(rel_b_diff_ps), abs(rel_c_diff_ps), "
              "abs(rel_d_diff_ps))", None, 500, "the first pair after the release is paired at "
              "every /8 phase: up and dn widths within two VCO periods (the /2's parity moves the "
              "first divided edge by one; a stale UP would differ by ns)"),
    )),
    "fll_pump": Bench("fll_pump", "bench/fll_pump.sp", 30, checks=(
        Check("dz_ns", "dz_ns", 1.25, 2.6, "dead zone at least 1.25 ns, and under the 2.6 ns offset "
              "that must pump (datasheet, Ports: 1.52 .. 2.48 ns)"),
        Check("treset_ps, dz_ns", "treset_ps / 1000 + 0.725 - 0.7 * dz_ns", None, 0,
              "t_reset + T_vco/2 (125 ps) + re-phase (500 ps) + skew drift (100 ps) <= 0.7 DZ",
              listed="pfd_deadzone_budget"),
        Check("q_lock_fc", "abs(q_lock_fc)", None, 1, "no charge in lock"),
        Check("q_under_fc", "abs(q_under_fc)", None, 1, "no charge at a 1 ns offset, under DZ"),
        Check("q_en0_fc", "abs(q_en0_fc)", None, 1, "no charge with en = 0"),
        Check("q_up_2p6_fc", "min(q_up_2p6_fc, q_dn_2p6_fc)", 1, None, "charge of the right sign "
              "at a 2.6 ns offset, UP and DN"),
        Check("i_up_ua", "min(i_up_ua, i_dn_ua)", 9, None, "up sinks, dn sources 9 .. 28 uA "
              "(datasheet, Ports)"),
        Check("i_up_ua", "max(i_up_ua, i_dn_ua)", None, 28, "the same, upper end"),
        Check("act_quiet_v", "act_quiet_v / vdd", None, 0.1, "act low under DZ"),
        Check("act_pre_clr_v", "min(act_pre_clr_v, act_dn_v, act_en0_v) / vdd", 0.9, None,
              "act set and latched by UP, by DN, and with en = 0 (datasheet, Ports)"),
        Check("act_held_v", "act_held_v / vdd", None, 0.1, "act cleared by act_clr, and held "
              "clear until the next pulse beyond DZ"),
        Check("act_reset_v", "act_reset_v / vdd", 0.9, None, "act set again by that pulse"),
        shown("leak_na", "1.3 (tt) to 6.0 nA (fast) at 125 C (signoff/pending: fll_pump_leak)"),
    )),
    "win_comp": Bench("win_comp", "bench/win_comp.sp", 30, checks=(
        Check("V_lo", V_LO, None, None, "V_lo (lo on, vtune falling; DC at the run's supply and "
              f"temperature): 0.415 V at tt, 27 C (datasheet, Ports); {WINDOW_SHOWN}"),
        Check("V_hi", V_HI, None, None, "V_hi (hi on, vtune rising; DC): 0.741 V at tt, 27 C "
              f"(datasheet, Ports); {WINDOW_SHOWN}"),
        Check("v_lo_supply_mv", "max(abs(v_lo_supply_mv), abs(v_hi_supply_mv))", None, SUPPLY_V * 1e3,
              "V_lo and V_hi move at most 5 mV from 1.14 to 1.26 V (the bench's tolerance; README "
              "Ports: within 2 mV at tt)"),
        Check("tc_lo_mv_per_c", "min(tc_lo_mv_per_c, tc_hi_mv_per_c)", TC_MV_PER_C[0], None,
              "V_lo and V_hi fall -0.6 .. -1.4 mV/C over 20 C about the run's temperature (the "
              "bench's tolerance; datasheet, Ports: -0.85 / -0.93 mV/C at tt)"),
        Check("tc_hi_mv_per_c", "max(tc_lo_mv_per_c, tc_hi_mv_per_c)", None, TC_MV_PER_C[1],
              "the same, upper end"),
        Check("cold_fall_v", "cold_fall_v - 0.53 * vdd / 1.2", -0.025, 0.025, "vptat's cold "
              "threshold 0.53 V x vdd/1.2 (datasheet, Ports, a ratio of vdd) within 25 mV"),
        Check("hot_rise_v", "hot_rise_v - 0.70 * vdd / 1.2", -0.025, 0.025, "vptat's hot threshold "
              "0.70 V x vdd/1.2 within 25 mV"),
        Check("lo_hyst_mv", "min(lo_hyst_mv, hi_hyst_mv, cold_hyst_mv, hot_hyst_mv)", 0, None,
              "hysteresis in each comparator (README Results: static 4.4 .. 12.4 mV)"),
        Check("lo_off_v", "max(lo_off_v, hi_off_v) / vdd", None, 0.1, "lo and hi low with en = 0"),
        shown("vref_v", "V_hi's reference node, 0.732 V at tt, 27 C (datasheet, Ports)"),
        shown("i_vdd_ua", "28.4 uA at tt (datasheet, Budgets)"),
        shown("i_off_ua", "10.0 uA with en = 0 at tt (datasheet, Budgets)"),
    )),
    "driver": Bench("lane_driver", "bench/driver.sp", 30, checks=(
        Check("duty_pct", "duty_pct", 46, 54, "row duty: 46 .. 54 % (one nominal sample here)"),
        Check("f_ghz", "f_ghz", 3.99, 4.01, "passes the 4 GHz drive"),
        shown("swing_mvpp", "434 mVpp differential at tt (datasheet, Ports)"),
        shown("i_drv_ma", "10.6 mA at tt (datasheet, Budgets)"),
    )),
    "cold_start": Bench("whole PLL", "bench/cold_start.sp", 30, checks=(
        Check("f_vco_ghz", "f_vco_ghz", 3.4, None, "operating point found, VCO starts: >= 3.4 GHz "
              "(the project's row cold_start)"),
    )),
    # the Python benches: each its own main() with the crossing as its corner (hours of one core,
    # so run one at a time and by --bench); the rows they stand for, at the crossing
    "loop": Bench("whole PLL", "bench/loop.py", 180, checks=(
        Check("settled_pp_ps", "settled_pp_ps", None, 1.0, "row lock: settled p-p <= 1.0 ps over "
              "the last 16 reference cycles"),
        Check("ratio", "ratio", 15.999, 16.001, "row lock_ratio: 15.999 .. 16.001"),
        Check("start_error_ps", "start_error_ps", 20, None, "row lock_start: start error >= 20 ps"),
        Check("model_error_pct", "model_error_pct", None, 20, "row model_agreement: <= 20 %"),
        Check("fll_pulses", "fll_pulses", None, 0, "no FLL pump pulse in the last 16 reference "
              "cycles: the helper silent in lock (README)"),
        shown("power_mw", "row power: <= 36 mW at tt (27.13 mW); the alignment run at the lock "
              "voltage, the pump side isolated"),
        shown("band", "bands 15 / 13 / 16 at tt / slow / fast (README)"),
        shown("vtune_lock_v", "0.522 / 0.515 / 0.568 V at tt / slow / fast (README)"),
        shown("vtune_end_v", "vtune at the settling run's end"),
        shown("fll_pulses_run", "FLL pump pulses in the whole settling run: none at tt, slow, "
              "fast (README)"),
    ), note="The settling run (600 ns, the gear for its first 300 ns) has the VCO, coil, VCO "
       "buffer, /2, CML-to-CMOS, /8 and lane driver as stand-ins fitted at the crossing to its "
       "own transistor runs, the rest schematic; power_mw is its alignment run on transistors. "
       "Run by hand, one at a time, outside CI."),
    "check": Bench("whole PLL", "bench/check.py", 180, checks=(
        Check("check_count_misses", "check_count_misses", None, 0, "every reference cycle of "
              "both check runs holds 16 VCO cycles (README: check_count_misses 0)"),
        Check("correction_sign_ok", "correction_sign_ok", 1, None, "the late run less the early "
              "run moves C1 and vtune the way that pulls the phase back (correction_sign_ok 1)"),
        shown("check_ratio", "the late run, over its last 10 cycles: 15.9995 at tt (README)"),
        shown("power_mw", "the late run: 27.06 mW at tt (README)"),
        shown("check_start_ps", "the late run's phase error less the lock phase's, first edge"),
        shown("check_end_ps", "the same, last edge"),
        shown("check_dxc1_mv", "C1's node, late less early"),
        shown("check_dvtune_mv", "vtune's mean, late less early"),
        shown("band", "the band in use"),
        shown("vtune_lock_v", "the lock voltage of that band"),
    ), note="Both check runs on transistors alone (schematic), ten reference cycles each, "
       "started in lock from the bench's own band, lock-voltage and alignment runs at the "
       "crossing. Run by hand, one at a time, outside CI."),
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
    if git("rev-parse", "--show-toplevel") != str(ROOT):
        return "unknown (not a git checkout)", []  # a copy of a tree inside another repository
    changed = [line[3:] for line in git("status", "--porcelain", "--", "netlist", "bench",
                                        "haglo").splitlines() if line.strip()]
    return git("rev-parse", "--short", "HEAD"), changed


def run_script(spec, crossing, where, folder):
    """Run a Python bench's own main() by hand at the point, the crossing added to its corners
    as (process, passives, vdd, temp): its runs in folder/sim, what it prints in folder/STEM.log.
    Returns its exit code (a bench that exits non-zero after printing is judged on its figures)."""
    stem = Path(spec.deck).stem
    argv = [spec.deck, "--corner", crossing, "--out", str(Path(folder).resolve() / "sim")]
    code = (f"import sys; sys.path[:0] = [{str(ROOT)!r}, {str(ROOT / 'bench')!r}]\n"
            "from haglo import corners\n"
            f"corners.CORNERS[{crossing!r}] = {tuple(where[:4])!r}\n"
            f"import {stem}\n"
            f"sys.argv = {argv!r}\n"
            f"sys.exit({stem}.main())\n")
    with open(Path(folder) / f"{stem}.log", "w") as log:
        try:
            done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=spec.minutes * 60)
        except subprocess.TimeoutExpired:
            raise ngspice.SimulationError(f"{spec.deck} ran over {spec.minutes} minutes") from None
    return done.returncode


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
        if spec.deck.endswith(".py"):
            stamp["exit"] = run_script(spec, crossing, where, folder)
            stamp["command"] += f" (bench/{stem}.py --corner {crossing} --out {crossing}/{bench}/sim)"
        else:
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
        results.append((check, value, ok, "" if ok else f"{check.expr} = {_num(value, check)}, outside "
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
    if stamp.get("exit"):
        notes.append(f"{BENCHES[bench].deck} exited with {stamp['exit']}")
        judged.append(False)
    return ("pass" if judged and all(judged) else "FAIL"), results, notes, stamp


def _num(x, check=None):
    """A figure as text: four digits, more where the check's range is narrow beside it, six
    where it is shown and not judged."""
    digits = 6 if check and check.low is None and check.high is None else 4
    if check and all(isinstance(v, (int, float)) for v in (check.low, check.high)) and x:
        digits = min(8, max(4, 4 + math.ceil(math.log10(abs(x) / (check.high - check.low)))))
    return f"{x:.{digits}g}"


def _range(low, high):
    """A check's range as text; limits are numbers or expressions."""
    check = Check("", "", low, high, "")
    text = [_num(x, check) if isinstance(x, (int, float)) else x for x in (low, high)]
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


KEPT = "Sections kept from the document before (their runs are not in this run folder): "


def _heading(bench):
    spec = BENCHES[bench]
    return f"### {spec.block}: {spec.deck}" + (f" ({bench})" if bench != Path(spec.deck).stem else "")


def _row_start(bench):
    spec = BENCHES[bench]
    return f"| {spec.block} | {spec.deck}" + "".join(f" --param {p}" for p in spec.params) + " |"


def read_doc(path):
    """What a document before gave: {heading: its section's lines}, {row start: summary row},
    and its accounts of runs, [(bench names or None for the folder's runs, lines)]."""
    lines = Path(path).read_text().split("\n") if Path(path).is_file() else []
    sections, rows, accounts = {}, {}, []
    heading = None
    for i, line in enumerate(lines):
        if line.startswith("### "):
            heading = line
            sections[heading] = [line]
        elif heading:
            sections[heading].append(line)
        elif line.startswith("| ") and not line.startswith(("| Block |", "| Crossing |", "| ---")):
            rows[" |".join(line.split(" |")[:2]) + " |"] = line
        elif line.startswith(("The runs in the folder", "The runs saw commit")) and not any(
                a is None for a, _ in accounts):
            block = []
            for later in lines[i:]:
                if later.startswith(("Runs: ", KEPT)):
                    break
                block.append(later)
            while block and not block[-1].strip():
                block.pop()
            accounts.append((None, block))
        elif line.startswith(KEPT):
            names = line[len(KEPT):].split(";")[0].split(", ")
            quoted = []
            for later in lines[i + 1:]:
                if later.strip() and not later.startswith(">"):
                    break
                quoted.append(later[2:] if later.startswith("> ") else "")
            while quoted and not quoted[-1].strip():
                quoted.pop()
            accounts.append((names, quoted[1:] if quoted and not quoted[0].strip() else quoted))
    return sections, rows, accounts


def _kept_cells(row):
    """(verdicts, CPU seconds) of a kept summary row's cells."""
    verdicts, cpu = [], 0.0
    for cell in row.strip().strip("|").split(" | ")[2:]:
        name = cell.split(",")[0].replace("**", "").strip()
        verdicts.append(name if name in ("pass", "FAIL") else "not run")
        if cell.rstrip().endswith(" s"):
            cpu += float(cell.rstrip()[:-2].split(",")[-1])
    return verdicts, cpu


def write_doc(path, out, command, before=None):
    """doc/crossings.md from the run folders under out; returns (runs, passes, fails, not run).
    A bench with no run in out keeps its section and summary row from the document before
    (before, a path), with that document's account of its runs."""
    count = {"pass": 0, "FAIL": 0, "not run": 0}
    cpu_total = kept_cpu = 0.0
    stamps = []
    body = []
    old_sections, old_rows, old_accounts = read_doc(before) if before else ({}, {}, [])
    kept = []
    summary = ["| Block | Bench | " + " | ".join(CROSSINGS) + " |", "|---|---|" + "---|" * len(CROSSINGS)]
    for bench, spec in BENCHES.items():
        verdicts = {x: judge(bench, x, out) for x in CROSSINGS}
        old_row = old_rows.get(_row_start(bench))
        if all(v[0] == "not run" for v in verdicts.values()) and _heading(bench) in old_sections \
                and old_row and set(_kept_cells(old_row)[0]) != {"not run"}:
            kept.append(bench)
            summary.append(old_row)
            names, cpu = _kept_cells(old_row)
            for name in names:
                count[name] += 1
            kept_cpu += cpu
            body += old_sections[_heading(bench)]
            while body and not body[-1].strip():
                body.pop()
            body.append("")
            continue
        summary.append(_row_start(bench) + " " + " | ".join(_cell(verdicts[x]) for x in CROSSINGS) + " |")
        body += [_heading(bench), ""]
        if spec.note:
            body += [spec.note, ""]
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
                    text = "not printed" if value is None else _num(value, check)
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
    lines += ["", f"The runs in the folder saw commit {', '.join(commits) or 'none'}"
              + (f", with these files changed from it: {', '.join(changed)}." if changed else "."), ""]
    # the kept sections, with what the document before said of their runs
    for names, account in old_accounts:
        mine = [b for b in kept if (names is None and not any(
            b in (n or []) for n, _ in old_accounts)) or b in (names or [])]
        if mine:
            lines += [KEPT + ", ".join(mine) + "; their runs, as that document gave them:", "",
                      *[f"> {x}" if x.strip() else ">" for x in account], ""]
    runs = sum(count.values())
    lines += [f"Runs: {runs}; pass: {count['pass']}; FAIL: {count['FAIL']}; not run: "
              f"{count['not run']}. CPU time of the runs in the folder: {cpu_total / 60:.1f} minutes "
              "of one core" + (f"; of the kept sections' runs: {kept_cpu / 60:.1f}" if kept else "")
              + ".", "", *summary, "", "## The benches", ""]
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
        every = [b for b, spec in BENCHES.items() if not spec.deck.endswith(".py")]
        jobs = [(b, x) for b in (args.bench or every) for x in (args.crossing or CROSSINGS)]
        with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
            futures = {pool.submit(run_one, b, x, args.out, command): (b, x) for b, x in jobs}
            for future in concurrent.futures.as_completed(futures):
                stamp = future.result()
                verdict = judge(stamp["bench"], stamp["crossing"], args.out)[0]
                print(f"* {stamp['crossing']} {stamp['bench']}: {verdict}, {stamp['cpu_s']:.0f} s",
                      flush=True)

    # judge every run folder and write the document
    count, cpu = write_doc(args.doc, args.out, command.strip(), before=args.doc)
    print(f"pass = {count['pass']}")
    print(f"fail = {count['FAIL']}")
    print(f"not_run = {count['not run']}")
    print(f"cpu_min = {cpu / 60:.1f}")
    return 0 if count["FAIL"] == 0 and count["not run"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
