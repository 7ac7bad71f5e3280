"""Window comparators

lo trips when its input falls below its threshold and lets go one hysteresis above it; hi trips
above its threshold and lets go one hysteresis below. The input is vtune against v_lo, v_hi, or
with tsel the bias's PTAT tap against t_lo, t_hi (temperature class); en low holds both low
(netlist win_comp).
"""


def lo_output(state, v, threshold, hyst):
    return v < threshold or (state and v <= threshold + hyst)


def hi_output(state, v, threshold, hyst):
    return v > threshold or (state and v >= threshold - hyst)


class Window:
    def __init__(self):
        self.lo = False
        self.hi = False

    def update(self, v, lo_threshold, hi_threshold, hyst):
        self.lo = lo_output(self.lo, v, lo_threshold, hyst)
        self.hi = hi_output(self.hi, v, hi_threshold, hyst)

    def off(self):
        self.lo = False
        self.hi = False
