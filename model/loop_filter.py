"""Loop filter: R in series with C1, C2 across both, pump current into vtune

With v1 on C1 and v2 = vtune on C2, the charge-weighted mean vm = (C1 v1 + C2 v2)/(C1 + C2) and the
difference u = v2 - v1 obey vm' = i/(C1 + C2) and u' = i/C2 - u/tau, tau = R C1 C2/(C1 + C2), so a
constant current over an interval has an exact closed form (Z(s) =
(1 + s R C1)/(s (C1 + C2)(1 + s tau))). The gear puts R_gear in place of R; iso opens the pump
side and leaves the leak; preset ties C1 to a ladder tap.
"""

import math


def segment(v1, v2, i, h, r, c1, c2):
    """(v1, v2, integral of v2 dt) after h seconds of a constant current i into vtune."""
    c = c1 + c2
    tau = r * c1 * c2 / c
    vm0 = (c1 * v1 + c2 * v2) / c
    u0 = v2 - v1
    u_inf = i * tau / c2
    e = math.exp(-h / tau)
    vm = vm0 + i * h / c
    u = u_inf + (u0 - u_inf) * e
    integral = vm0 * h + i * h * h / (2 * c) + (c1 / c) * (u_inf * h + (u0 - u_inf) * tau * (1 - e))
    return vm - u * c2 / c, vm + u * c1 / c, integral


def segment_preset(v2, i, h, r, c2, tap):
    """(v1, v2, integral of v2 dt) with C1 tied to the tap: vtune settles to tap + i R with R C2."""
    tau = r * c2
    v_inf = tap + i * r
    e = math.exp(-h / tau)
    return tap, v_inf + (v2 - v_inf) * e, v_inf * h + (v2 - v_inf) * tau * (1 - e)


def impulse(v1, v2, q, c2):
    """A charge q put onto vtune at once lands on C2."""
    return v1, v2 + q / c2


def lag_pieces(pieces, lag, period_s):
    """The parts of a charge's delivery pieces that fall in the lag-th period after its sample,
    as (t_a, t_b, fraction) within [0, period]."""
    start, stop = lag * period_s, (lag + 1) * period_s
    out = []
    for a, b, fraction in pieces:
        if a == b:
            if start <= a < stop:
                out.append((a - start, a - start, fraction))
            continue
        lo, hi = max(a, start), min(b, stop)
        if hi > lo:
            out.append((lo - start, hi - start, fraction * (hi - lo) / (b - a)))
    return out


class PeriodMap:
    """One reference period of the filter as an affine map of its state at the sampling edge:
        x' = Phi x + sum_j Gamma_j q_j + c,   integral of vtune = psi x + sum_j g_j q_j + c_int,
    with q_j the charge sampled j periods back (its share delivered in this period). Built from
    segment() and segment_preset(), which make it exact for the measured charge response."""

    def __init__(self, r, c1, c2, period_s, pieces, joined=True, preset_tap=None, i_const=0.0):
        self.r, self.c1, self.c2, self.period_s = r, c1, c2, period_s
        self.joined, self.preset_tap, self.i_const = joined, preset_tap, i_const
        last = max(b for _, b, _ in pieces) if pieces else 0.0
        lags = max(1, math.ceil(last / period_s - 1e-9))
        self.lag_pieces = [lag_pieces(pieces, j, period_s) for j in range(lags)]
        linear = None if preset_tap is None else 0.0
        p11, p21, s1 = self._run(1.0, 0.0, [], 0.0, linear)
        p12, p22, s2 = self._run(0.0, 1.0, [], 0.0, linear)
        self.phi = (p11, p12, p21, p22)
        self.psi = (s1, s2)
        self.c = self._run(0.0, 0.0, [], i_const, preset_tap)
        if joined:
            self.gamma = [self._run(0.0, 0.0, self.lag_pieces[j], 0.0, linear) for j in range(lags)]
        else:
            self.gamma = [(0.0, 0.0, 0.0)] * lags
        self.lags = lags

    def _run(self, v1, v2, pieces, i_const, tap):
        """(v1, v2, integral) over one period from (v1, v2) under the unit-charge pieces plus a
        constant current, segment by segment."""
        r, c1, c2, period = self.r, self.c1, self.c2, self.period_s
        t = 0.0
        integral = 0.0
        events = sorted([(a, b, fraction / (b - a)) for a, b, fraction in pieces if b > a]
                        + [(a, a, fraction) for a, b, fraction in pieces if b == a])
        for a, b, value in events:
            if a > t:
                v1, v2, s = self._segment(v1, v2, i_const, a - t, tap)
                integral += s
                t = a
            if b == a:
                v1, v2 = impulse(v1, v2, value, c2)
                continue
            v1, v2, s = self._segment(v1, v2, i_const + value, b - a, tap)
            integral += s
            t = b
        if t < period:
            v1, v2, s = self._segment(v1, v2, i_const, period - t, tap)
            integral += s
        return v1, v2, integral

    def _segment(self, v1, v2, i, h, tap):
        if tap is None:
            return segment(v1, v2, i, h, self.r, self.c1, self.c2)
        return segment_preset(v2, i, h, self.r, self.c2, tap)

    def apply(self, v1, v2, charges):
        """x' and the integral of vtune for charges q_0 (this sample), q_1, ... ."""
        p11, p12, p21, p22 = self.phi
        n1 = p11 * v1 + p12 * v2 + self.c[0]
        n2 = p21 * v1 + p22 * v2 + self.c[1]
        s = self.psi[0] * v1 + self.psi[1] * v2 + self.c[2]
        for (g1, g2, g), q in zip(self.gamma, charges):
            n1 += g1 * q
            n2 += g2 * q
            s += g * q
        return n1, n2, s


def hold(v1, v2, h, r, c1, c2, i=0.0, preset_tap=None):
    """The filter over a long interval under a constant current (standby: the leak)."""
    if preset_tap is None:
        return segment(v1, v2, i, h, r, c1, c2)[:2]
    return segment_preset(v2, i, h, r, c2, preset_tap)[:2]
