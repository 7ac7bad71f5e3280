"""Window comparator figures of bench `blocks`: vtune and vptat thresholds, hysteresis, vptat.

    bench/blocks_window.sp   DC sweeps of vtune down and up through V_lo and V_hi (tsel low),
                             then of vptat through T_cold and T_hot (tsel high), over 0.1 to
                             1.1 V, so that the thresholds are found wherever the reference puts
                             them; the real bias feeds ib, its own vptat is read on a second
                             comparator's input, and vref (V_hi's node, the filter's taps'
                             source) is read at the operating point

A threshold is the input level at which its output goes high (lo and cold on a falling input,
hi and hot on a rising one); the hysteresis is how far back the input must go to release it.
"""

from haglo.measure import MeasureError

KEYS = ("lo_on_v", "lo_off_v", "hi_on_v", "hi_off_v", "cold_on_v", "cold_off_v", "hot_on_v",
        "hot_off_v", "vptat_v", "vref_v")


def measure(ctx):
    """bench blocks' entry: the \"window\" section of the parameter set."""
    out = {key: [] for key in ("v_lo_v", "v_hi_v", "hyst_v", "t_lo_v", "t_hi_v", "vptat_v", "vref_v",
                               "hyst_lo_v", "hyst_hi_v", "hyst_cold_v", "hyst_hot_v")}

    def run(temp):
        ctx.log(f"window at {temp:g} C")
        return ctx.run("bench/blocks_window.sp", f"window_{temp:g}", temp).values

    # sweep both inputs through their thresholds, the temperatures side by side
    for temp, v in zip(ctx.temps, ctx.map(run, ctx.temps)):
        missing = [key for key in KEYS if key not in v]
        if missing:
            raise MeasureError(f"window at {temp:g} C lacks {', '.join(missing)}")

        # thresholds and the release distance of each
        hyst = {"lo": v["lo_off_v"] - v["lo_on_v"], "hi": v["hi_on_v"] - v["hi_off_v"],
                "cold": v["cold_off_v"] - v["cold_on_v"], "hot": v["hot_on_v"] - v["hot_off_v"]}
        if min(hyst.values()) <= 0:
            raise MeasureError(f"window at {temp:g} C: a hysteresis is not positive: {hyst}")
        out["v_lo_v"].append(v["lo_on_v"])
        out["v_hi_v"].append(v["hi_on_v"])
        out["t_lo_v"].append(v["cold_on_v"])
        out["t_hi_v"].append(v["hot_on_v"])
        out["vptat_v"].append(v["vptat_v"])
        out["vref_v"].append(v["vref_v"])
        out["hyst_v"].append((hyst["lo"] + hyst["hi"]) / 2)
        for name, value in hyst.items():
            out[f"hyst_{name}_v"].append(value)
    return out
