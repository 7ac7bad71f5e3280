"""Tri-state phase-frequency detector

The first of refd and fdiv to rise raises its output (UP for refd, DN for fdiv); the other's edge
raises the second, and both clear t_reset later, so the leading output is high for the offset
plus t_reset and the other for t_reset alone. An edge of the input already high does nothing
(the detector saturates under a frequency error). refd reaches its flip-flop through the ref-path
delay; rstn (the retimed div_rstn) low holds both clear, and a refd edge that reaches the
flip-flop before rstn rises is not seen (netlist/pfd.sp).
"""


def leading_width_s(offset_s, t_reset_s):
    """Width of the leading output: the offset between the edges plus the reset delay."""
    return offset_s + t_reset_s


class Pfd:
    """State: the time UP or DN rose, or None while low."""

    def __init__(self):
        self.up_since = None
        self.dn_since = None

    def clear(self):
        self.up_since = None
        self.dn_since = None

    def ref_edge(self, t):
        """A refd edge: returns ('dn', rise, t) when it ends a DN pulse, else None."""
        if self.dn_since is not None:
            rise, self.dn_since = self.dn_since, None
            return ("dn", rise, t)
        if self.up_since is None:
            self.up_since = t
        return None

    def div_edge(self, t):
        """An fdiv edge: returns ('up', rise, t) when it ends an UP pulse, else None."""
        if self.up_since is not None:
            rise, self.up_since = self.up_since, None
            return ("up", rise, t)
        if self.dn_since is None:
            self.dn_since = t
        return None
