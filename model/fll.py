"""Dead-zone FLL pump and its activity flag

The pump's timer fires once an UP or DN pulse has lasted the dead zone DZ; from then until the
other input rises (both high blank it) UP sinks and DN sources i_pump into the filter node, so a
pulse of offset d delivers i_pump * max(0, d - DZ). Any pulse of width d + t_reset >= act_min
sets act, whether the current is enabled or not; act holds until act_clr, and a pulse while
act_clr is high sets it once act_clr falls (netlist/fll_pump.sp).
"""


def on_time_s(elapsed_s, dz_s):
    """Time the pump has conducted elapsed_s after the leading edge."""
    return max(0.0, elapsed_s - dz_s)


def pump_charge_c(kind, on_s, i_pump_a):
    """UP (VCO slow) sinks, so vtune falls and f rises; DN sources."""
    return (-i_pump_a if kind == "up" else i_pump_a) * on_s


def sets_act(width_s, act_min_s):
    return width_s >= act_min_s


class Fll:
    """Charge bookkeeping of the pulse in flight and the act latch."""

    def __init__(self):
        self.act = False
        self.seen_while_clear = False
        self.counted_s = 0.0

    def new_pulse(self):
        self.counted_s = 0.0

    def conduct(self, kind, rise, t, dz_s, i_pump_a):
        """Charge from the pulse that rose at rise, conducted up to t and not yet counted."""
        on = on_time_s(t - rise, dz_s)
        charge = pump_charge_c(kind, on - self.counted_s, i_pump_a)
        self.counted_s = on
        return charge

    def flag(self, width_s, act_min_s, clearing):
        if sets_act(width_s, act_min_s):
            if clearing:
                self.seen_while_clear = True
            else:
                self.act = True

    def clear_input(self, clearing):
        """act_clr high holds act low; a pulse seen meanwhile sets it when act_clr falls."""
        if clearing:
            self.act = False
        elif self.seen_while_clear:
            self.act = True
            self.seen_while_clear = False
