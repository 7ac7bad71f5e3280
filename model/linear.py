"""The loop's linear (s-domain) description: open loop, closed-loop bandwidth, phase margin, and
the filter that puts the loop at its design centre.

Open loop: T(s) = K_pd * Z(s) * 2*pi*|K_vco| / s * exp(-s*t_d), no 1/N,
since the sub-sampling detector sees the VCO's phase itself (Gao et al., "A low noise
sub-sampling PLL in which divider noise is eliminated and PD/CP noise is not multiplied by N^2",
IEEE JSSC 44(12), 2009, section II). Z(s) is R in series with C1, with C2 across both:
    Z(s) = (1 + s*R*C1) / (s*(C1 + C2) * (1 + s*R*C1*C2/(C1 + C2))).
t_d is the pulsed pump's delay after the sampling edge (its pulse's centre).

Units: K_pd in A/rad, K_vco in Hz/V, R in ohm, C in F, t_d in s, frequencies in Hz.
This is the linear part only; model/loop.py is the edge-by-edge model.
"""

import numpy as np
from scipy.optimize import brentq


def filter_impedance(s, r, c1, c2):
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(f, kpd, kvco, r, c1, c2, t_d=0.0):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return kpd * filter_impedance(s, r, c1, c2) * 2 * np.pi * abs(kvco) / s * np.exp(-s * t_d)


def crossover(kpd, kvco, r, c1, c2, t_d=0.0):
    """The frequency where |T| = 1 (T falls monotonically in magnitude)."""
    return brentq(lambda f: abs(open_loop(f, kpd, kvco, r, c1, c2, t_d)) - 1.0, 1e3, 1e10, xtol=1.0)


def phase_margin_deg(kpd, kvco, r, c1, c2, t_d=0.0):
    fc = crossover(kpd, kvco, r, c1, c2, t_d)
    return 180.0 + np.degrees(np.angle(open_loop(fc, kpd, kvco, r, c1, c2, t_d)))


def bandwidth_3db(kpd, kvco, r, c1, c2, t_d=0.0):
    """The closed loop's -3 dB frequency: |T/(1+T)| = 1/sqrt(2), searched above the peaking."""
    def gain(f):
        t = open_loop(f, kpd, kvco, r, c1, c2, t_d)
        return abs(t / (1 + t))
    grid = np.logspace(3, 10, 2000)
    values = np.array([gain(f) for f in grid])
    above = np.nonzero(values >= 1 / np.sqrt(2))[0]
    if above.size == 0:
        raise ValueError("the closed loop never reaches -3 dB of its low-frequency gain")
    last = above[-1]
    return brentq(lambda f: gain(f) - 1 / np.sqrt(2), grid[last], grid[last + 1], xtol=1.0)


def size_filter(kpd, kvco, f_c, zero_ratio, pole_ratio):
    """R, C1, C2 for a crossover f_c, a zero at f_c/zero_ratio and a C2 pole at f_c*pole_ratio
    (delay left out): |T(j*w_c)| = 1 gives C1 + C2 = K/w_c^2 * |1 + j*w_c/w_z| / |1 + j*w_c/w_p|
    with K = K_pd*2*pi*|K_vco|; then C2/(C1 + C2) = w_z/w_p and R = 1/(w_z*C1)."""
    w_c = 2 * np.pi * f_c
    w_z, w_p = w_c / zero_ratio, w_c * pole_ratio
    k = kpd * 2 * np.pi * abs(kvco)
    c = k / w_c ** 2 * abs(1 + 1j * w_c / w_z) / abs(1 + 1j * w_c / w_p)
    c2 = c * w_z / w_p
    c1 = c - c2
    return 1 / (w_z * c1), c1, c2
