"""VCO frequency and phase

f(band, n, vtune, T) = f_hz[T][band](vtune) - (n - fine_code[T]) * u(T) * (f_hz / f_u(T))^3, with n
the fine units in (each ramping in over its measured share of a step) and the table measured at
fine_code[T]. Phase in cycles is the integral of f.
"""

import bisect

import numpy as np

from model.params import temp_weight


def fine_step_hz(unit_hz, unit_f_hz, f_hz):
    """One fine unit's step at f: the unit's capacitance is fixed, so its step goes as f^3
    (f = 1/(2 pi sqrt(L C)), so df = -f dC/(2 C) with C = 1/(L (2 pi f)^2))."""
    return unit_hz * (f_hz / unit_f_hz) ** 3


def shifted_f_hz(table_f_hz, fine, fine_code, unit_hz, unit_f_hz):
    """f at fine units in from the table measured at fine_code: a unit in lowers f by one step."""
    return table_f_hz - (fine - fine_code) * fine_step_hz(unit_hz, unit_f_hz, table_f_hz)


def ramp_share(t_since_s, ramp_t_s, ramp_share_):
    """Share of one unit's step reached t_since_s after its switch (bench vco_fine_step)."""
    if t_since_s <= ramp_t_s[0]:
        return float(ramp_share_[0]) if t_since_s >= 0 else 0.0
    return float(np.interp(t_since_s, ramp_t_s, ramp_share_))


class Vco:
    """The VCO's tuning table at one band and temperature, as f(v, n) = a(v) - n b(v):
    a = f_table + fine_code * step, b = step, both interpolated in temperature after the shift,
    so that each measured temperature is moved to n by its own unit."""

    def __init__(self, p):
        self.p = p
        self.vgrid = [float(v) for v in p.vco_vtune_v]
        self.ramp_t = [float(t) for t in p.vco_fine_ramp_t_s]
        self.ramp_s = [float(s) / float(p.vco_fine_ramp_share[-1]) for s in p.vco_fine_ramp_share]
        self.ramp_end_s = self.ramp_t[-1]
        self._key = None
        self._tables = {}

    def tables(self, band):
        """(a, b) of band at each measured temperature, as arrays [T][vgrid]."""
        if band not in self._tables:
            p = self.p
            table = p.vco_f_hz[:, band, :]
            step = fine_step_hz(p.vco_fine_unit_hz[:, None], p.vco_fine_unit_f_hz[:, None], table)
            self._tables[band] = (table + p.vco_fine_code[:, None] * step, step)
        return self._tables[band]

    def curve(self, band, temp_c):
        """(vgrid, a, b) for band at temp_c, as lists."""
        key = (band, float(temp_c))
        if key != self._key:
            a, b = self.tables(band)
            i, w = temp_weight(self.p.temps_c, temp_c)
            self._a = ((1.0 - w) * a[i] + w * a[i + 1]).tolist()
            self._b = ((1.0 - w) * b[i] + w * b[i + 1]).tolist()
            self._key = key
        return self.vgrid, self._a, self._b

    def frequency_hz(self, band, fine, vtune_v, temp_c):
        """f(band, fine, vtune, T), vtune held at the ends of the measured grid."""
        vgrid, a, b = self.curve(band, temp_c)
        return evaluate(vgrid, a, b, fine, vtune_v)

    def gain_hz_per_v(self, band, fine, vtune_v, temp_c, dv=1e-4):
        """df/dvtune at vtune (negative: f falls as vtune rises)."""
        return (self.frequency_hz(band, fine, vtune_v + dv, temp_c)
                - self.frequency_hz(band, fine, vtune_v - dv, temp_c)) / (2 * dv)

    def share(self, t_since_s):
        return ramp_share(t_since_s, self.ramp_t, self.ramp_s)


def evaluate(vgrid, a, b, fine, v):
    """f = a(v) - fine * b(v), linear between grid points, held beyond them."""
    if v <= vgrid[0]:
        return a[0] - fine * b[0]
    if v >= vgrid[-1]:
        return a[-1] - fine * b[-1]
    j = bisect.bisect_right(vgrid, v) - 1
    w = (v - vgrid[j]) / (vgrid[j + 1] - vgrid[j])
    return (a[j] + w * (a[j + 1] - a[j])) - fine * (b[j] + w * (b[j + 1] - b[j]))
