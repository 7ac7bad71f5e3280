"""Sub-sampling detector and pulsed pump

The reference samples the tank; the pulsed pump turns the held voltage into a charge each
reference cycle, Q = i_mean(phi) * T_b, with i_mean the measured mean pump current at the VCO's
phase lead phi at the sampling instant and T_b the reference period it was averaged over (Gao,
Klumperink, Bohsali, Nauta, "A low noise sub-sampling PLL in which divider noise is eliminated
and PD/CP noise is not multiplied by N^2", IEEE JSSC 44(12), 2009). The charge
reaches the filter over time as the measured cumulative share s(t) after the sampling edge. The
pump's output conductance g_out moves the mean current with vtune: i(phi, v) = i_mean(phi) +
g_out (v - v_out), v_out the level at which i_mean was measured.

When the gear falls, the x9 output devices, their switches open, go on conducting from their
source nodes until those nodes have moved to cut them off: a charge Q_rel beyond gear 0's own
reaches the filter, as the measured share s_rel(t) of it at t after the release, which comes
t_rel after the sampling edge.
"""

import bisect
import math

import numpy as np

from model.params import temp_weight

TWO_PI = 2.0 * math.pi


def wrap_phase(phi):
    """phi into [-pi, pi): the characteristic repeats every VCO period."""
    return (phi + math.pi) % TWO_PI - math.pi


def mean_current(phi, grid, values):
    """i_mean(phi), linear between the measured phases."""
    phi = wrap_phase(phi)
    if phi <= grid[0]:
        return values[0]
    if phi >= grid[-1]:
        return values[-1]
    j = bisect.bisect_right(grid, phi) - 1
    return values[j] + (phi - grid[j]) * (values[j + 1] - values[j]) / (grid[j + 1] - grid[j])


def at_vtune(i_mean_a, g_out_s, v, v_out):
    """i(phi, v) = i_mean(phi) + g_out (v - v_out)."""
    return i_mean_a + g_out_s * (v - v_out)


def charge_per_cycle(i_mean_a, t_bench_s):
    """Q = i_mean * T_b: the pump's on-time is counted in VCO cycles, so its charge per sample
    does not scale with the reference period (netlist/ref_buf.sp)."""
    return i_mean_a * t_bench_s


def response_pieces(t_s, share):
    """The charge's delivery against time from the sampling edge as pieces (t_a, t_b, fraction):
    a constant current over each interval of the measured cumulative share, normalised to the
    whole charge; a share already reached at the first time is an impulse there (t_a = t_b). A
    piece is negative where the measured share falls (charge taken back within the pulse)."""
    share = np.asarray(share, dtype=float) / float(share[-1])
    pieces = []
    if share[0] != 0:
        pieces.append((float(t_s[0]), float(t_s[0]), float(share[0])))
    for k in range(len(t_s) - 1):
        fraction = float(share[k + 1] - share[k])
        if fraction != 0:
            pieces.append((float(t_s[k]), float(t_s[k + 1]), fraction))
    return pieces


def release_pieces(t_s, share, delay_s):
    """The gear's release charge against time from the sampling edge before the release: its
    measured cumulative share against time from the release, which comes delay_s after that edge."""
    return [(a + delay_s, b + delay_s, f) for a, b, f in response_pieces(t_s, share)]


def response_centroid_s(pieces):
    """Mean delay of the delivered charge after the sampling edge."""
    return sum(f * 0.5 * (a + b) for a, b, f in pieces)


def lock_phase(grid, values):
    """The phase where i_mean crosses zero with a positive slope (VCO lead raises vtune, which
    lowers f), nearest phase 0."""
    best = None
    for j in range(len(grid) - 1):
        i0, i1 = values[j], values[j + 1]
        if i0 <= 0.0 < i1:
            phi = grid[j] - i0 * (grid[j + 1] - grid[j]) / (i1 - i0)
            if best is None or abs(phi) < abs(best):
                best = phi
    if best is None:
        raise ValueError("the detector's characteristic has no locking zero crossing")
    return best


def slope_a_per_rad(phi, grid, values, dphi=1e-3):
    """d i_mean / d phi at phi, by a central difference."""
    return (mean_current(phi + dphi, grid, values) - mean_current(phi - dphi, grid, values)) / (2 * dphi)


class Sampler:
    """The detector's characteristic and charge response at a temperature and gear."""

    def __init__(self, p):
        self.p = p
        self.grid = [float(x) for x in p.sspd_phase_rad]
        self.t_bench_s = 1.0 / p.sspd_f_ref_hz

    def characteristic(self, temp_c, gear):
        """i_mean against phase at temp_c and gear, as a list on self.grid."""
        i, w = temp_weight(self.p.temps_c, temp_c)
        table = self.p.sspd_i_mean_a[:, int(gear), :]
        return ((1.0 - w) * table[i] + w * table[i + 1]).tolist()

    def conductance(self, temp_c, gear):
        """The pump's output conductance at temp_c and gear."""
        i, w = temp_weight(self.p.temps_c, temp_c)
        g = self.p.sspd_out_conductance_s[:, int(gear)]
        return float((1.0 - w) * g[i] + w * g[i + 1])

    def pieces(self, temp_c):
        """The charge's delivery pieces at temp_c."""
        i, w = temp_weight(self.p.temps_c, temp_c)
        share = (1.0 - w) * self.p.sspd_response_share[i] + w * self.p.sspd_response_share[i + 1]
        return response_pieces(self.p.sspd_response_t_s, share)

    def release(self, temp_c):
        """The gear's release at temp_c: its charge into the filter and the charge's pieces."""
        i, w = temp_weight(self.p.temps_c, temp_c)
        p = self.p
        q = (1.0 - w) * p.sspd_release_q_c[i] + w * p.sspd_release_q_c[i + 1]
        delay = (1.0 - w) * p.sspd_release_delay_s[i] + w * p.sspd_release_delay_s[i + 1]
        share = (1.0 - w) * p.sspd_release_share[i] + w * p.sspd_release_share[i + 1]
        return float(q), release_pieces(p.sspd_release_t_s, share, float(delay))
