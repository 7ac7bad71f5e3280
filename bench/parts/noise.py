"""Noise sources of bench `blocks` (estimates): the VCO's phase noise by device group and the
in-band sources' densities, at the corner's process and supply at each temperature.

ngspice's devices are silent in transient and it has no periodic noise analysis, so each source
comes from .noise at bias points (no KLU) and is turned into phase here or by model/noise.py:

    bench/blocks_isf.sp        the VCO's impulse sensitivity from charge kicks (parts/isf.py) in
                               the band nearest 4 GHz at vtune 0.6 V, fine code 7, at ISF_TEMP_C;
                               at the other temperatures the same deck without kicks gives the
                               free-running cycle (f, amplitude, bias points) and the ISF is taken
                               with the same shape, scaled by that temperature's q_max
    bench/blocks_vco_noise.sp  each of POINTS bias points over half a cycle (the tank, tail and
                               section-B gates held at the cycle's voltages; the other half is its
                               mirror): every device's noise on y = G(theta) i_p + G(theta - pi)
                               i_n, the currents it puts into outp and outn weighted by the ISF:
                               |Gamma_eff|^2 S_i, its effective ISF (Hajimiri and Lee) with its
                               own current's modulation over the cycle. At the carrier (white:
                               S_phi = mean_theta |Gamma_eff|^2 S_i / q_max^2 / (2 pi f)^2) and at
                               the baseband offsets (flicker: (mean_theta Gamma_eff)^2, its sign
                               from an AC transfer into the tail or from the tail into outp, outn)
    bench/blocks_sspd_noise.sp the sampler's held noise in track (kT/C, integrated to 200 GHz) and
                               the pump's output current noise in hold with the pump on and off
    bench/blocks_ref_noise.sp  ref_buf's noise at the sampling edge's crossing, referred to refin

Figures (the "noise" section, first axis temperature): vco_f_hz, vco_amp_v, vco_q_max_c,
vco_isf_rms, vco_isf_dc, isf_temp_c, isf_theta_rad and isf_gamma (the kicks), isf_fourier,
isf_linearity, vco_groups (names), vco_white_rad2 [T][group] (S_phi(f) (2 pi f)^2 of the white
part, rad^2/s^2/Hz), vco_flicker_rad2 [T][group][offset] (the flicker's excess, the same units),
offset_hz,
vco_idd_a (the VCO deck's supply current: the VCO with its loads and bias), sspd_ktc_v2 (the
held difference's variance), pump_on_a2_hz and pump_off_a2_hz [T][offset], ref_in_v2_hz
[T][offset] (refin-referred, up to f_ref / 2), ref_fold_v2 [T] (refin-referred, above
f_ref / 2, band-limited by ref_buf itself), ref_gain [T].
"""

import numpy as np

from haglo import ngspice
from haglo.measure import MeasureError

from . import isf

ISF_TEMP_C = 27.0
KICKS = 24
FINE = 7
VTUNE = 0.6
POINTS = 8                                    # bias points over half a cycle
OFFSET_HZ = tuple(float(x) for x in 10.0 ** np.arange(4.0, 8.01, 0.5))   # .noise's dec 2, 10k..100M
F_REF = 250e6
BAND_HZ = 200e9                               # the sampler's and ref_buf's integrals end here

# device groups by instance name (the noise vector's name after "onoise_n."); the first match wins
GROUPS = (
    ("tail", ("xvco.xmtail", "xvco.xmsw")),
    ("pair", ("xvco.xmpp", "xvco.xmpn")),
    ("varactors", ("xvco.xmva", "xvco.xmvb", "xvco.xrb", "xvco.xrv", "xvco.xf")),
    ("coil", ("xcoil.",)),
    ("bias", ("xvco.xmdio", "xvco.xrg", "xvco.xmen", "xvco.xmkeep", "xvco.xmr", "xbias.")),
    ("bank", ("xvco.xm", "xvco.xr", "xvco.xc")),
    ("loads", ("xbuf.", "xdiv.", "xsspd.")),
)
# the deck's own sources and drivers: not the VCO's noise
BENCH = ("rt", "rpd", "ren", "rcb", "rfb", "rref", "rlo", "ricp", "xl")
# flicker's sign: the AC transfer of the current source beside the device
SIGN_OF = {"tail": "g_tail", "bias": "g_tail", "xvco.xmpp": "g_pairp", "xvco.xmpn": "g_pairn"}


def group_of(device):
    """The group of a device's noise vector name ('xvco.xmtail.nsg13_lv_pmos'), None for the
    bench's own parts; a device of no group raises."""
    if "." not in device and device.startswith(BENCH) or device.startswith("xl"):
        return None
    for name, prefixes in GROUPS:
        if device.startswith(prefixes):
            return name
    raise MeasureError(f"device {device} belongs to no noise group")


MECHANISMS = ("_flicker", "_idid", "_ididedge", "_igig", "_ibd", "_ibs", "_igd", "_igs", "_rbulk",
              "_rdrain", "_rgate", "_rjund", "_rjuns", "_rsource", "_rwell", "_body", "_end",
              "_1overf", "_thermal")


def devices(spectrum):
    """{vector name: density (squared)} of every device's total from a .noise spectrum (the
    per-mechanism vectors left out)."""
    found = {}
    for key, value in spectrum.items():
        if not key.startswith("onoise_") or key in ("onoise_spectrum", "onoise_total"):
            continue
        if key.endswith(MECHANISMS) or any(m + " " in key for m in MECHANISMS):
            continue
        found[key] = np.asarray(value, dtype=float) ** 2
    if not found:
        raise MeasureError("a .noise run printed no device's noise")
    return found


def device_key(name):
    """The instance path of a device's noise vector: 'xvco.xmtail' from
    'onoise_n.xvco.xmtail.nsg13_lv_pmos', 'xcoil.r1' from 'onoise_r.xcoil.r1', 'rt' from
    'onoise_rt'."""
    parts = name[len("onoise_"):].split(".") if name.startswith("onoise_") else name.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) > 1 and (parts[-1].startswith("nsg13") or parts[-1] == "nr1"):
        parts = parts[:-1]
    return ".".join(parts)


def params_f0(params):
    return float(params["f0"])


def vco_point_params(band, cycle, j, gamma_p, gamma_n, f_hz, tag):
    return {"vt": VTUNE, "fine": FINE, **{f"c{bit}": band >> bit & 1 for bit in range(5)},
            "vp": f"{cycle['vp'][j]:.6g}", "vn": f"{cycle['vn'][j]:.6g}",
            "vtail": f"{cycle['vtail'][j]:.6g}", "vgbp": f"{cycle['vgbp'][j]:.6g}",
            "vgbn": f"{cycle['vgbn'][j]:.6g}", "gp": f"{gamma_p:.6g}", "gn": f"{gamma_n:.6g}",
            "f0": f"{f_hz:.6g}", "tag": tag}


def combine_vco(points, q_max):
    """The VCO's phase noise by group from the bias points over half a cycle: each point a dict
    with 'carrier' and 'base' ({device: density}, base on OFFSET_HZ) and the signs g_tail,
    g_pairp, g_pairn. Returns (white {group: S_phi (2 pi f)^2, rad^2/s^2/Hz... in rad^2 Hz},
    flicker {group: array on OFFSET_HZ}), both to be divided by (2 pi f)^2."""
    white, flicker = {}, {}
    names = sorted(set.intersection(*[set(p["carrier"]) for p in points]))
    for name in names:
        group = group_of(device_key(name))
        if group is None:
            continue
        carrier = np.array([p["carrier"][name] for p in points])
        # the mirror half (theta + pi) holds the mirror devices, so a group's mean over the
        # cycle is its mean over the half
        white[group] = white.get(group, 0.0) + float(np.mean(carrier)) / q_max ** 2
        key = device_key(name)
        sign_name = SIGN_OF.get(key, SIGN_OF.get(group))
        if sign_name is None:
            continue
        base = np.array([p["base"][name] for p in points])          # [point, offset]
        signs = np.sign([p[sign_name] for p in points])
        amplitude = signs[:, None] * np.sqrt(base)
        if key in ("xvco.xmpp", "xvco.xmpn"):
            # a pair device's full cycle: its own half and its mirror's (sign and all)
            other = "xvco.xmpn" if key == "xvco.xmpp" else "xvco.xmpp"
            mirror = [n for n in names if device_key(n) == other]
            if len(mirror) != 1:
                raise MeasureError(f"no mirror device for {key}")
            msigns = np.sign([p[SIGN_OF[other]] for p in points])
            amplitude = np.concatenate([amplitude, msigns[:, None] * np.sqrt(
                np.array([p["base"][mirror[0]] for p in points]))])
        c0 = np.mean(amplitude, axis=0)
        excess = np.maximum(c0 ** 2 - c0[-1] ** 2, 0.0) / q_max ** 2
        flicker[group] = flicker.get(group, 0.0) + excess
    for group in flicker:
        flicker[group] = np.asarray(flicker[group], dtype=float)
    return white, flicker


def _vco_at(ctx, temp, band):
    """The kicks at ISF_TEMP_C, the free-running cycle at another temperature."""
    if temp == ISF_TEMP_C:
        return isf.kicks(ctx, band, FINE, VTUNE, temp, count=KICKS)
    return isf.free_cycle(ctx, band, FINE, VTUNE, temp, count=KICKS)


def measure(ctx):
    temps = list(ctx.temps)
    if ISF_TEMP_C not in temps:
        raise MeasureError(f"the ISF is measured at {ISF_TEMP_C:g} C, not among the temperatures")
    bands = getattr(ctx, "vco_band_4g", None)
    if bands is None or len(bands) != len(temps):
        raise MeasureError("the noise part needs the VCO part's band nearest 4 GHz at each temperature")

    # the kicks and the free-running cycles side by side
    ctx.log(f"noise: ISF from {KICKS} kicks at {ISF_TEMP_C:g} C, free-running cycles at the others")
    osc = ctx.map(lambda i: _vco_at(ctx, temps[i], int(bands[i])), range(len(temps)))
    kicked = osc[temps.index(ISF_TEMP_C)]
    theta0 = np.asarray(kicked["theta_rad"])
    gamma0 = np.asarray(kicked["h_p_rad_per_c"]) * kicked["q_max_c"]   # Gamma at ISF_TEMP_C

    # the bias points: half a cycle at each temperature, the ISF's shape scaled by q_max (the
    # same Gamma), and the detector's and ref_buf's runs, all side by side
    half = [j * isf.CYCLE_POINTS // (2 * POINTS) for j in range(POINTS)]
    jobs = []
    for i, temp in enumerate(temps):
        cyc = osc[i]["cycle"]
        for k, j in enumerate(half):
            theta = cyc["theta_rad"][j]
            gp = float(isf.value_at(theta0, gamma0, theta))
            gn = float(isf.value_at(theta0, gamma0, theta - np.pi))
            tag = 100 * (i + 1) + k
            jobs.append(("vco", i, k, vco_point_params(int(bands[i]), cyc, j, gp, gn, osc[i]["f_hz"], tag)))
        for mode in (0, 1, 2):
            jobs.append(("sspd", i, mode, {"tag": i + 1, "mode": mode}))
        jobs.append(("ref", i, 0, {"tag": i + 1}))

    def run(job):
        kind, i, k, params = job
        temp = temps[i]
        if kind == "vco":
            found = ctx.run("bench/blocks_vco_noise.sp", f"noise_vco_{temp:g}_{k}", temp, params).values
            tag = params["tag"]
            spectrum = ngspice.read_raw(ctx.folder / f"vco_noise_{tag}.raw")
            f = spectrum["frequency"]
            if abs(f[-1] / params_f0(params) - 1) > 1e-6 or f[0] > OFFSET_HZ[0] or f[-2] < OFFSET_HZ[-1]:
                raise MeasureError("the VCO's .noise run does not span the offsets and end on the carrier")
            each = devices(spectrum)
            point = {"carrier": {name: float(x[-1]) for name, x in each.items()},
                     "base": {name: np.exp(np.interp(np.log(OFFSET_HZ), np.log(f[:-1]), np.log(np.maximum(x[:-1], 1e-300))))
                              for name, x in each.items()}}
            for key in ("g_tail", "g_pairp", "g_pairn", "idd_a"):
                if key not in found:
                    raise MeasureError(f"noise_vco_{temp:g}_{k}: no {key} printed")
                point[key] = found[key]
            return point
        if kind == "sspd":
            ctx.run("bench/blocks_sspd_noise.sp", f"noise_sspd_{temp:g}_{k}", temp, params)
            return ngspice.read_raw(ctx.folder / f"sspd_noise_{params['tag']}_{k}.raw")
        found = ctx.run("bench/blocks_ref_noise.sp", f"noise_ref_{temp:g}", temp, params).values
        data = ngspice.read_raw(ctx.folder / f"ref_noise_{params['tag']}.raw")
        if "gain_ref" not in found or not found["gain_ref"] > 1:
            raise MeasureError(f"noise_ref_{temp:g}: no gain at the sampling edge's crossing")
        return data, found["gain_ref"]

    ctx.log(f"noise: {len(jobs)} .noise runs ({POINTS} VCO bias points, the detector's three modes and "
            f"ref_buf at each temperature)")
    done = ctx.map(run, jobs)

    out = {key: [] for key in ("vco_f_hz", "vco_amp_v", "vco_q_max_c", "vco_isf_rms", "vco_isf_dc",
                               "vco_white_rad2", "vco_flicker_rad2", "vco_idd_a", "sspd_ktc_v2",
                               "pump_on_a2_hz", "pump_off_a2_hz", "ref_in_v2_hz", "ref_fold_v2", "ref_gain")}
    groups = [name for name, _ in GROUPS]
    offsets = np.array(OFFSET_HZ)
    for i, temp in enumerate(temps):
        mine = [d for job, d in zip(jobs, done) if job[1] == i]
        kinds = [job[0] for job in jobs if job[1] == i]
        points = [d for kind, d in zip(kinds, mine) if kind == "vco"]
        q_max = osc[i]["q_max_c"]
        white, flicker = combine_vco(points, q_max)
        rms, dc = kicked["isf_rms"], kicked["isf_dc"]
        out["vco_f_hz"].append(osc[i]["f_hz"])
        out["vco_amp_v"].append(osc[i]["amp_v"])
        out["vco_q_max_c"].append(q_max)
        out["vco_isf_rms"].append(rms)
        out["vco_isf_dc"].append(dc)
        out["vco_white_rad2"].append([float(white.get(g, 0.0)) for g in groups])
        out["vco_flicker_rad2"].append([np.broadcast_to(flicker.get(g, 0.0), offsets.shape).tolist() for g in groups])
        out["vco_idd_a"].append(float(np.mean([p["idd_a"] for p in points])))
        track, on, off = [d for kind, d in zip(kinds, mine) if kind == "sspd"]
        f = track["frequency"]
        if f[-1] < 0.99 * BAND_HZ:
            raise MeasureError("the sampler's noise run ends below its band")
        out["sspd_ktc_v2"].append(float(np.trapezoid(track["onoise_spectrum"] ** 2, f)))
        for key, data in (("pump_on_a2_hz", on), ("pump_off_a2_hz", off)):
            out[key].append(np.interp(np.log(offsets), np.log(data["frequency"]),
                                      data["onoise_spectrum"] ** 2).tolist())
        (ref, gain), = [d for kind, d in zip(kinds, mine) if kind == "ref"]
        f = ref["frequency"]
        out["ref_in_v2_hz"].append(np.interp(np.log(offsets), np.log(f), ref["inoise_spectrum"] ** 2).tolist())
        above = f >= F_REF / 2
        out["ref_fold_v2"].append(float(np.trapezoid(ref["onoise_spectrum"][above] ** 2, f[above])) / gain ** 2)
        out["ref_gain"].append(float(gain))
    out.update({
        "offset_hz": list(OFFSET_HZ),
        "vco_groups": groups,
        "isf_temp_c": ISF_TEMP_C,
        "isf_theta_rad": theta0.tolist(),
        "isf_gamma": gamma0.tolist(),
        "isf_fourier": kicked["fourier"],
        "isf_linearity": kicked["linearity"],
        "isf_kicks": len(kicked["theta_rad"]),
        "vco_band": [int(b) for b in bands],
        "vco_vtune_v": VTUNE,
        "vco_fine": FINE,
    })
    return out
