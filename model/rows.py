"""Bandwidth and phase margin of the sampled loop

The loop linearised about its lock point, in the exact z-domain of one reference period, from
the model's own elements: the filter's period map (Phi, Gamma_j, psi, g_j), the detector's slope
at its lock phase and its charge response, and the VCO's gain:
    X(z) = (zI - Phi)^-1 Gamma(z) Q(z),   (z - 1) theta(z) = 2 pi K_vco (psi X(z) + g(z) Q(z)),
    Q = K_q (theta - theta_ref),  K_q = K_pd T_b,  L(z) = -K_q theta(z)/Q(z),  H = L/(1 + L).
The rows are the worst over the bands in use (those whose window v_lo..v_hi reaches 3.9..4.1 GHz
at the temperature class's fine code) and the measured temperatures.

    python3 -m model.rows PARAMS.json
"""

import argparse
import math
import sys

import numpy as np
from scipy.optimize import brentq

from model import loop_filter, sampler as sampler_, vco as vco_
from model.params import interp_temp, load

F_OUT_MIN_HZ, F_OUT_MAX_HZ = 3.9e9, 4.1e9   # the specification's output range
RATIO = 16
FINE_CODES = 16   # fine codes 0..15: the bank is exhausted only beyond them


class LockPoint:
    def __init__(self, temp_c, band, vtune_v, f_hz, kvco_hz_per_v, fine=None):
        self.temp_c, self.band, self.vtune_v = temp_c, band, vtune_v
        self.f_hz, self.kvco_hz_per_v, self.fine = f_hz, kvco_hz_per_v, fine

    def __repr__(self):
        return (f"LockPoint(T={self.temp_c:g} C, band {self.band}, fine {self.fine}, vtune {self.vtune_v:.3f} V, "
                f"f {self.f_hz / 1e9:.4f} GHz, K_vco {self.kvco_hz_per_v / 1e6:.1f} MHz/V)")


def lock_points(p):
    """Every lock point the loop can hold while the fine bank is not exhausted: for each measured
    temperature, band and fine code 0..15, on each segment of the VCO's table that lies in the
    window v_lo..v_hi and reaches 3.9..4.1 GHz, the middle of the part that does, with that
    segment's gain (the table's points lie at 25 to 50 mV over the window)."""
    vco = vco_.Vco(p)
    points = []
    for i, temp in enumerate(p.temps_c):
        v_lo, v_hi = float(p.window_v_lo_v[i]), float(p.window_v_hi_v[i])
        for band in range(p.vco_f_hz.shape[1]):
            for fine in range(FINE_CODES):
                points.extend(_segment_points(vco, float(temp), band, float(fine), v_lo, v_hi))
    if not points:
        raise ValueError("no band reaches 3.9..4.1 GHz inside the window at any temperature")
    return points


def _segment_points(vco, temp, band, fine, v_lo, v_hi):
    grid = vco.vgrid
    found = []
    for j in range(len(grid) - 1):
        a, b = max(grid[j], v_lo), min(grid[j + 1], v_hi)
        if b <= a:
            continue
        fa = vco.frequency_hz(band, fine, a, temp)
        fb = vco.frequency_hz(band, fine, b, temp)
        gain = (fb - fa) / (b - a)
        if gain == 0:
            continue
        # the part of [a, b] where f lies in the output range
        va = a + (min(max(F_OUT_MIN_HZ, min(fa, fb)), F_OUT_MAX_HZ) - fa) / gain
        vb = a + (max(min(F_OUT_MAX_HZ, max(fa, fb)), F_OUT_MIN_HZ) - fa) / gain
        lo, hi = max(a, min(va, vb)), min(b, max(va, vb))
        if hi <= lo:
            continue
        v = 0.5 * (lo + hi)
        found.append(LockPoint(temp, band, v, vco.frequency_hz(band, fine, v, temp), gain, fine))
    return found


class LinearLoop:
    """The loop about one lock point, in one gear."""

    def __init__(self, p, point, gear=0, f_ref_hz=None):
        t = point.temp_c
        self.point, self.gear = point, gear
        self.f_ref_hz = f_ref_hz if f_ref_hz is not None else point.f_hz / RATIO
        self.period_s = 1.0 / self.f_ref_hz
        sampler = sampler_.Sampler(p)
        char = sampler.characteristic(t, gear)
        self.lock_phase_rad = sampler_.lock_phase(sampler.grid, char)
        self.kpd_a_per_rad = sampler_.slope_a_per_rad(self.lock_phase_rad, sampler.grid, char)
        self.kq_c_per_rad = sampler_.charge_per_cycle(self.kpd_a_per_rad, sampler.t_bench_s)
        self.kvco_hz_per_v = point.kvco_hz_per_v
        r = interp_temp(p.temps_c, p.filter_r_gear_ohm if gear else p.filter_r_ohm, t)
        c1 = interp_temp(p.temps_c, p.filter_c1_f, t)
        c2 = interp_temp(p.temps_c, p.filter_c2_f, t)
        self.pieces = sampler.pieces(t)
        self.map = loop_filter.PeriodMap(r, c1, c2, self.period_s, self.pieces)

    def open_loop(self, f_hz):
        """L(exp(j 2 pi f T)) at the frequencies f_hz."""
        m = self.map
        z = np.exp(2j * np.pi * np.asarray(f_hz, dtype=float) * self.period_s)
        p11, p12, p21, p22 = m.phi
        g1 = sum(g[0] * z ** -j for j, g in enumerate(m.gamma))
        g2 = sum(g[1] * z ** -j for j, g in enumerate(m.gamma))
        gi = sum(g[2] * z ** -j for j, g in enumerate(m.gamma))
        det = (z - p11) * (z - p22) - p12 * p21
        x1 = ((z - p22) * g1 + p12 * g2) / det
        x2 = (p21 * g1 + (z - p11) * g2) / det
        theta_per_q = 2 * np.pi * self.kvco_hz_per_v * (m.psi[0] * x1 + m.psi[1] * x2 + gi) / (z - 1)
        return -self.kq_c_per_rad * theta_per_q

    def closed_loop(self, f_hz):
        loop = self.open_loop(f_hz)
        return loop / (1 + loop)

    def _grid(self):
        return np.logspace(3, math.log10(0.499 * self.f_ref_hz), 1500)

    def bandwidth_hz(self):
        """The closed loop's -3 dB frequency, above its peaking."""
        grid = self._grid()
        gain = np.abs(self.closed_loop(grid))
        above = np.nonzero(gain >= 1 / math.sqrt(2))[0]
        if above.size == 0 or above[-1] == grid.size - 1:
            raise ValueError("the closed loop has no -3 dB point below half the reference")
        k = above[-1]
        return brentq(lambda f: abs(self.closed_loop(f)) - 1 / math.sqrt(2), grid[k], grid[k + 1], xtol=1.0)

    def phase_margin_deg(self):
        """180 degrees plus the open loop's phase where |L| = 1; the least over its crossings."""
        grid = self._grid()
        mag = np.abs(self.open_loop(grid)) - 1.0
        crossings = np.nonzero(np.sign(mag[:-1]) != np.sign(mag[1:]))[0]
        if crossings.size == 0:
            raise ValueError("the open loop never crosses unity gain below half the reference")
        margins = []
        for k in crossings:
            fc = brentq(lambda f: abs(self.open_loop(f)) - 1.0, grid[k], grid[k + 1], xtol=1.0)
            margins.append(180.0 + math.degrees(float(np.angle(self.open_loop(fc)))))
        return min(((m + 180.0) % 360.0) - 180.0 for m in margins)

    def state_space(self):
        """(A, b, c) of the closed loop with the reference phase as input and the VCO's sampled
        phase (rad) as output: state v1, v2, theta and the charges still on their way."""
        m = self.map
        lags = m.lags
        size = 3 + lags - 1
        a = np.zeros((size, size))
        b = np.zeros(size)
        kq, k2pi = self.kq_c_per_rad, 2 * np.pi * self.kvco_hz_per_v
        p11, p12, p21, p22 = m.phi
        g0 = m.gamma[0]
        a[0, :3] = [p11, p12, g0[0] * kq]
        a[1, :3] = [p21, p22, g0[1] * kq]
        a[2, :3] = [k2pi * m.psi[0], k2pi * m.psi[1], 1 + k2pi * g0[2] * kq]
        b[:3] = [-g0[0] * kq, -g0[1] * kq, -k2pi * g0[2] * kq]
        for j in range(1, lags):
            col = 2 + j
            a[0, col], a[1, col], a[2, col] = m.gamma[j][0], m.gamma[j][1], k2pi * m.gamma[j][2]
        if lags > 1:
            # the charge sampled now becomes the first pending one
            a[3, 2] = kq
            b[3] = -kq
            for j in range(2, lags):
                a[2 + j, 1 + j] = 1.0
        c = np.zeros(size)
        c[2] = 1.0
        return a, b, c

    def stable(self):
        a, _, _ = self.state_space()
        return bool(np.max(np.abs(np.linalg.eigvals(a))) < 1.0)


def table_agreement(p):
    """How far the detector's printed gain and offset lie from its own characteristic at phase 0:
    the largest relative gain difference over temperatures and gears, and the largest offset
    difference (A)."""
    sampler = sampler_.Sampler(p)
    gain, offset = 0.0, 0.0
    for i, temp in enumerate(p.temps_c):
        for gear in (0, 1):
            char = sampler.characteristic(temp, gear)
            slope = sampler_.slope_a_per_rad(0.0, sampler.grid, char)
            gain = max(gain, abs(slope / p.sspd_kpd_a_per_rad[i, gear] - 1.0))
        offset = max(offset, abs(sampler_.mean_current(0.0, sampler.grid, sampler.characteristic(temp, 0))
                                 - p.sspd_offset_a[i]))
    return float(gain), float(offset)


def rows(p):
    """The model's rows and the lock points that set them."""
    points = lock_points(p)
    found = []
    for point in points:
        loop = LinearLoop(p, point, 0)
        geared = LinearLoop(p, point, 1)
        stable = loop.stable() and geared.stable()
        # a closed-loop pole outside the unit circle leaves no margin, whatever the crossing says
        pm = loop.phase_margin_deg() if loop.stable() else min(0.0, loop.phase_margin_deg())
        pmg = geared.phase_margin_deg() if geared.stable() else min(0.0, geared.phase_margin_deg())
        found.append((point, loop.bandwidth_hz(), pm, pmg, geared.bandwidth_hz(), loop.kpd_a_per_rad, stable))
    bw = [f[1] for f in found]
    pm = [f[2] for f in found]
    pmg = [f[3] for f in found]
    low, high = int(np.argmin(bw)), int(np.argmax(bw))
    worst_pm, worst_pmg = int(np.argmin(pm)), int(np.argmin(pmg))
    return {
        "bw_min_mhz": bw[low] / 1e6,
        "bw_max_mhz": bw[high] / 1e6,
        "pm_min_deg": pm[worst_pm],
        "pm_geared_min_deg": pmg[worst_pmg],
        "bw_geared_max_mhz": max(f[4] for f in found) / 1e6,
        "lock_points": len(found),
        "kpd_table_dev_pct": 100 * table_agreement(p)[0],
        "offset_table_dev_na": 1e9 * table_agreement(p)[1],
        "unstable_points": sum(1 for f in found if not f[6]),
        "at_bw_min": found[low],
        "at_bw_max": found[high],
        "at_pm_min": found[worst_pm],
        "at_pm_geared_min": found[worst_pmg],
    }


FIGURES = ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "pm_geared_min_deg", "bw_geared_max_mhz",
           "lock_points", "unstable_points", "kpd_table_dev_pct", "offset_table_dev_na")


def figures(result):
    """The rows' numbers by name, as bench `blocks` prints them."""
    return {name: result[name] for name in FIGURES}


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's loop rows on a parameter set")
    parser.add_argument("params", help="the corner's parameter set (JSON)")
    args = parser.parse_args(argv)
    result = rows(load(args.params))
    for name, value in figures(result).items():
        print(f"{name} = {value:.4g}")
    for name in ("at_bw_min", "at_bw_max", "at_pm_min", "at_pm_geared_min"):
        point, bw, pm, pmg, _, kpd, _ = result[name]
        print(f"* {name}: T {point.temp_c:g} C, band {point.band}, fine {point.fine}, vtune {point.vtune_v:.3f} V, "
              f"f {point.f_hz / 1e9:.4f} GHz, K_vco {point.kvco_hz_per_v / 1e6:.1f} MHz/V, "
              f"K_pd {kpd * 1e6:.3f} uA/rad, bw {bw / 1e6:.3f} MHz, pm {pm:.1f} deg, geared pm {pmg:.1f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
