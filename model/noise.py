"""Phase noise and random jitter of the locked loop: estimates, from the noise sources that bench
`blocks` measured (its noise part, bench/parts/noise.py) shaped by the model's loop.

Each source is a one-sided phase density at the VCO's output (rad^2/Hz, the VCO's own phase, so
no 1/N), shaped by the sampled loop about each lock point (model/rows.py's LinearLoop: H its
closed loop from the detector's input phase to the VCO's phase, 1 - H the VCO's own):

    vco        S_vco(f) |1 - H|^2,  S_vco(f) = (W + F(f)) / (2 pi f)^2: W the white part
               (mean over the cycle of |Gamma_eff|^2 S_i / q_max^2), F the flicker part's excess
               (the effective ISF's mean squared), summed over the device groups
    filter_r   4 k T R |C1/(C1 + C2) / (1 + j 2 pi f R C1 C2/(C1 + C2))|^2 (K_vco / f)^2 |1 - H|^2
    sampler    the held difference's variance sigma^2 (kT/C), one sample a reference period:
               (2 sigma^2 / f_ref) / A_held^2 |H|^2 (A_held the held volts per radian)
    pump       the pump's output current noise (its held input silent: the held value's noise is
               the sampler's), on for D = 4/16 of the period and off for the rest, as a mean
               current: D S_w + D^2 (S - S_w) on, the same with 1 - D off (S_w its white floor,
               at the highest offset: white noise gated adds its power, a slow one its
               amplitude), over K_pd^2 |H|^2: the sub-sampling detector's gain, not
               multiplied by N^2
    ref_buf    (2 pi f_vco)^2 (S_in(f) + 2 V_fold / f_ref) / slope^2 |H|^2: its noise referred
               to refin over refin's slope at the sampling edge (below f_ref/2 as it is, above
               it folded by the sampling)
    reference  N^2 S_ref(f) |H|^2, S_ref = 2 x 10^(L_ref/10), L_ref the reference's phase noise
               that the design requires of its input (REFERENCE_DBC_HZ)

The jitter is sqrt(integral of the sum, 10 kHz to 100 MHz) / (2 pi f_vco), at every lock point
of the model's rows at each temperature; the worst is printed.

    python3 -m model.noise PARAMS.json
"""

import argparse
import math
import sys

import numpy as np

from model import rows as rows_
from model.params import interp_temp, load

K_B = 1.380649e-23
F_LO_HZ, F_HI_HZ = 1e4, 1e8
GRID = np.logspace(math.log10(F_LO_HZ), math.log10(F_HI_HZ), 401)
RATIO = rows_.RATIO
PUMP_DUTY = 4.0 / 16.0          # the pump's pulse: two clk2g cycles, 4 of the 16 VCO cycles
REF_EDGE_S = 60e-12             # refin's edge (0 to vdd) as the benches drive it
# the reference's phase noise that the design requires at its input (a 250 MHz crystal
# oscillator meets it): dBc/Hz at offsets, log-linear between, flat beyond
REFERENCE_DBC_HZ = ((1e4, -140.0), (1e5, -150.0), (1e8, -150.0))
SOURCES = ("vco", "filter_r", "sampler", "pump", "ref_buf", "reference")
LEESON_Q = 10.0                 # the coil's differential Q at 4 GHz, 27 C
LEESON_L_H = 1.00e-9
LEESON_F = 2.0


class NoiseError(ValueError):
    pass


def integrate_rms(f, density):
    """sqrt of the integral of a one-sided density over f (trapezoids in f)."""
    f, density = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise NoiseError("a density needs its own increasing frequency grid")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("a density is not finite and non-negative")
    return float(np.sqrt(np.trapezoid(density, f)))


def loglog(x, xp, fp):
    """fp(x) interpolated in log-log (held beyond the ends); fp must be positive."""
    fp = np.asarray(fp, dtype=float)
    if np.any(fp <= 0):
        raise NoiseError("a log-log interpolation of a value that is not positive")
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(fp)))


def gated(f, offsets, density, duty):
    """A current noise density switched on for a share duty of each period, as a mean current:
    duty x its white floor (the highest offset's) plus duty^2 x the rest."""
    density = np.asarray(density, dtype=float)
    floor = density[-1]
    rest = np.maximum(loglog(f, offsets, density) - floor, 0.0)
    return duty * floor + duty ** 2 * rest


def reference_density(f):
    """S_ref(f) = 2 x 10^(L_ref/10), rad^2/Hz at the reference."""
    xp = [p[0] for p in REFERENCE_DBC_HZ]
    lp = [p[1] for p in REFERENCE_DBC_HZ]
    level = np.interp(np.log10(f), np.log10(xp), lp)
    return 2.0 * 10.0 ** (level / 10.0)


def section(p):
    tree = p.tree
    if "noise" not in tree:
        raise NoiseError("the parameter set has no noise section (bench blocks' noise part)")
    n = tree["noise"]
    need = ("offset_hz", "vco_white_rad2", "vco_flicker_rad2", "vco_f_hz", "vco_amp_v", "vco_q_max_c",
            "sspd_ktc_v2", "pump_on_a2_hz", "pump_off_a2_hz", "ref_in_v2_hz", "ref_fold_v2", "vco_groups")
    missing = [key for key in need if key not in n]
    if missing:
        raise NoiseError(f"the noise section lacks {', '.join(missing)}")
    temps = len(p.temps_c)
    for key in need[1:-1]:
        if len(n[key]) != temps:
            raise NoiseError(f"noise.{key} holds {len(n[key])} temperatures, not {temps}")
    return n


def vco_density(n, i, f):
    """The free-running VCO's phase density at temperature index i (rad^2/Hz), and by group."""
    f = np.asarray(f, dtype=float)
    offsets = np.asarray(n["offset_hz"], dtype=float)
    white = np.asarray(n["vco_white_rad2"][i], dtype=float)
    flicker = np.asarray(n["vco_flicker_rad2"][i], dtype=float)
    if not (np.all(np.isfinite(white)) and np.all(white >= 0) and np.all(np.isfinite(flicker))
            and np.all(flicker >= 0)):
        raise NoiseError("the VCO's noise figures are not finite and non-negative")
    groups = {}
    for g, name in enumerate(n["vco_groups"]):
        excess = np.interp(np.log(f), np.log(offsets), flicker[g])
        groups[name] = (white[g] + excess) / (2 * np.pi * f) ** 2
    return sum(groups.values()), groups


def densities(p, point, f=GRID):
    """Each source's phase density at the VCO's output about one lock point (rad^2/Hz), and the
    loop's |H|^2."""
    n = section(p)
    i = int(np.argmin(np.abs(p.temps_c - point.temp_c)))
    t = point.temp_c
    loop = rows_.LinearLoop(p, point, 0)
    h = loop.closed_loop(f)
    low, high = np.abs(h) ** 2, np.abs(1 - h) ** 2
    kt = K_B * (t + 273.15)
    f_ref = loop.f_ref_hz
    r = interp_temp(p.temps_c, p.filter_r_ohm, t)
    c1 = interp_temp(p.temps_c, p.filter_c1_f, t)
    c2 = interp_temp(p.temps_c, p.filter_c2_f, t)
    kvco = abs(point.kvco_hz_per_v)
    share = np.abs(c1 / (c1 + c2) / (1 + 2j * np.pi * f * r * c1 * c2 / (c1 + c2))) ** 2
    offsets = np.asarray(n["offset_hz"], dtype=float)
    held = float(p.tree["sspd"]["held_v_per_rad"][i])
    kpd = abs(loop.kpd_a_per_rad)
    pump = gated(f, offsets, n["pump_on_a2_hz"][i], PUMP_DUTY) + gated(f, offsets, n["pump_off_a2_hz"][i], 1 - PUMP_DUTY)
    slope = p.tree["vdd"] / REF_EDGE_S
    ref_in = np.where(f <= f_ref / 2, loglog(f, offsets, n["ref_in_v2_hz"][i]), 0.0)
    ref_edge = (ref_in + 2 * float(n["ref_fold_v2"][i]) / f_ref) / slope ** 2
    f_vco = point.f_hz
    vco, _ = vco_density(n, i, f)
    out = {
        "vco": vco * high,
        "filter_r": 4 * kt * r * share * (kvco / f) ** 2 * high,
        "sampler": 2 * float(n["sspd_ktc_v2"][i]) / f_ref / held ** 2 * low,
        "pump": pump / kpd ** 2 * low,
        "ref_buf": (2 * np.pi * f_vco) ** 2 * ref_edge * low,
        "reference": RATIO ** 2 * reference_density(f) * low,
    }
    return out, low


def jitter(p, point, f=GRID):
    """The rms jitter (s) at one lock point: in all and by source."""
    found, _ = densities(p, point, f)
    scale = 1.0 / (2 * np.pi * point.f_hz)
    by = {name: integrate_rms(f, s) * scale for name, s in found.items()}
    total = integrate_rms(f, sum(found.values())) * scale
    return total, by


def worst(values):
    """The index of the largest value (the first of equals); raises on none or a value that is
    not finite."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError("no finite value to pick the worst of")
    return int(np.argmax(values))


def pn_dbc(s_phi):
    """L(f) = 10 log10(S_phi / 2), dBc/Hz."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


def leeson_dbc(offset_hz, f0_hz, amp_v, temp_c, noise_factor=LEESON_F, q=LEESON_Q, l_h=LEESON_L_H):
    """Leeson's L(offset) with the tank's Q: 2 F k T / P_sig (f0 / (2 Q offset))^2, P_sig the
    tank's power, (2 amp)^2 / (2 R_p), R_p = Q 2 pi f0 L (differential)."""
    r_p = q * 2 * np.pi * f0_hz * l_h
    p_sig = (2 * amp_v) ** 2 / (2 * r_p)
    kt = K_B * (temp_c + 273.15)
    return float(10 * np.log10(2 * noise_factor * kt / p_sig * (f0_hz / (2 * q * offset_hz)) ** 2))


def figures(p, every=1):
    """The printed figures: the worst jitter over every lock point (every `every`-th) and
    temperature, its sources' jitter there and the leading one's share of its power, the VCO's
    free-running L(1 MHz) (the worst over the temperatures; at 27 C in all and from its white
    part alone) and Leeson's at 27 C beside it (F = LEESON_F, the coil's Q)."""
    n = section(p)
    points = rows_.lock_points(p)[::every]
    results = [jitter(p, point) for point in points]
    k = worst([r[0] for r in results])
    total, by = results[k]
    at = points[k]
    out = {"jitter_ps": total * 1e12}
    for name in SOURCES:
        out[f"jitter_{name}_ps"] = by[name] * 1e12
    leading = max(SOURCES, key=lambda name: by[name])
    out["jitter_lead_share"] = by[leading] ** 2 / total ** 2
    out["jitter_lead_source"] = SOURCES.index(leading)
    out["jitter_temp_c"] = at.temp_c
    out["jitter_points"] = len(points)
    pn = [float(pn_dbc(vco_density(n, i, np.array([1e6]))[0])[0]) for i in range(len(p.temps_c))]
    out["pn_1mhz_dbc"] = max(pn)
    i27 = int(np.argmin(np.abs(p.temps_c - 27.0)))
    lee = leeson_dbc(1e6, n["vco_f_hz"][i27], n["vco_amp_v"][i27], float(p.temps_c[i27]))
    out["pn_1mhz_27c_dbc"] = pn[i27]
    white = sum(n["vco_white_rad2"][i27]) / (2 * np.pi * 1e6) ** 2
    out["pn_1mhz_27c_white_dbc"] = float(pn_dbc(white))
    out["pn_leeson_1mhz_dbc"] = lee
    out["pn_leeson_diff_db"] = pn[i27] - lee
    return out, at


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase noise and jitter estimates on a parameter set")
    parser.add_argument("params", help="the corner's parameter set (JSON) with its noise section")
    args = parser.parse_args(argv)
    p = load(args.params)
    out, at = figures(p)
    print("* noise figures are estimates: .noise densities at bias points, the ISF from charge kicks, "
          "the model's loop; reference L(f) required: " + ", ".join(f"{l:g} dBc/Hz at {f:g} Hz" for f, l in REFERENCE_DBC_HZ))
    print(f"* jitter's worst lock point: {at!r}; sources " + ", ".join(f"{i} {s}" for i, s in enumerate(SOURCES)))
    for name, value in out.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
