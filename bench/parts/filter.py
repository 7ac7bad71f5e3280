"""Loop filter figures of bench `blocks`: R, R with the gear's resistor across it, C1, C2, the
preset taps and the standby leakage, at each temperature.

    bench/blocks_filter.sp   an operating point (taps, leakage) and two one-point AC runs of the
                             filter with a 1 A current into its pump side; the taps are ratios
                             of vref, which a win_comp on the real bias gives

From the admittance Y = 1/Z at vtune: at 100 MHz, far above the pole, Im Y = w C2; at 100 kHz
the C1 branch is what remains, 1/(Y - jw C2) = R + 1/(jw C1) (the 1 Gohm that sets vtune's DC
level adds under 3 ohm there). The standby leakage is read with the VCO in standby on vtune, at
vtune 0.25, 0.6 and 0.95 V (leak_table_a against leak_vtune_v; leak_a is the 0.6 V point),
positive where the node would fall.
"""

import math

from haglo.measure import MeasureError

DECK = "bench/blocks_filter.sp"
F_LOW, F_HIGH = 100e3, 100e6
LEAK_VTUNE_V = (0.25, 0.6, 0.95)     # the deck's Vlk1..3: standby leakage with the VCO on vtune
KEYS = ("tap_low_v", "tap_mid_v", "tap_high_v", "leak_a", "leak_025_a", "leak_060_a", "leak_095_a", "zar_lo", "zai_lo", "zgr_lo", "zgi_lo", "zar_hi", "zai_hi")


def elements(v):
    """R, R with gear, C1, C2 from the two AC points."""
    w_low, w_high = 2 * math.pi * F_LOW, 2 * math.pi * F_HIGH
    c2 = (1 / complex(v["zar_hi"], v["zai_hi"])).imag / w_high
    branch = 1 / (1 / complex(v["zar_lo"], v["zai_lo"]) - 1j * w_low * c2)
    branch_gear = 1 / (1 / complex(v["zgr_lo"], v["zgi_lo"]) - 1j * w_low * c2)
    c1 = -1 / (w_low * branch.imag)
    if not (c1 > 0 and c2 > 0 and branch.real > 0 and branch_gear.real > 0):
        raise MeasureError(f"filter elements out of reason: C1 {c1:.3g} F, C2 {c2:.3g} F, "
                           f"R {branch.real:.4g}, R with gear {branch_gear.real:.4g} ohm")
    return branch.real, branch_gear.real, c1, c2


def measure(ctx):
    """bench blocks' entry: the \"filter\" section of the parameter set."""
    out = {"r_ohm": [], "r_gear_ohm": [], "c1_f": [], "c2_f": [],
           "taps_v": {"low": [], "mid": [], "high": []}, "leak_a": [],
           "leak_vtune_v": list(LEAK_VTUNE_V), "leak_table_a": []}

    def run(temp):
        ctx.log(f"loop_filter at {temp:g} C")
        return ctx.run(DECK, f"filter_{temp:g}", temp).values

    # operating point and impedance at mid window, the temperatures side by side
    for temp, v in zip(ctx.temps, ctx.map(run, ctx.temps)):
        missing = [key for key in KEYS if key not in v]
        if missing:
            raise MeasureError(f"loop_filter at {temp:g} C lacks {', '.join(missing)}")

        # elements, taps, leakage
        r, r_gear, c1, c2 = elements(v)
        out["r_ohm"].append(r)
        out["r_gear_ohm"].append(r_gear)
        out["c1_f"].append(c1)
        out["c2_f"].append(c2)
        for name in ("low", "mid", "high"):
            out["taps_v"][name].append(v[f"tap_{name}_v"])
        out["leak_a"].append(v["leak_a"])
        out["leak_table_a"].append([v["leak_025_a"], v["leak_060_a"], v["leak_095_a"]])
    return out
