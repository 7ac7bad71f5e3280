"""The model's parameter set: the example case loads, and every missing or garbled key fails.
Also the synthetic parameter set with known figures that the other model tests build on."""

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import params
from model.params import Params, ParamsError, load

EXAMPLE = Path(__file__).resolve().parent / "cases" / "params_example.json"
TEMPS = [-40.0, 27.0, 125.0]


def synthetic(kpd=2.2e-6, offset=0.0, kvco=-150e6, f_mid=4.0e9, band_step=30e6, r=8.0e3, c1=32e-12,
              c2=2.1e-12, gear_gain=4.0, r_gear=None, leak=0.0, pulse=(1.0e-9, 1.2e-9), unit=1e6,
              clip=None, tc_hz_per_c=0.0, t_reset=0.15e-9, pfd_ref_delay=0.85e-9, start_df=0.0,
              start_share=1.0):
    """A parameter set with figures chosen for known answers: a linear VCO f = f_mid + kvco (v -
    0.6) - (band - 16) band_step, the same at every temperature unless tc_hz_per_c, fine code 7;
    a detector kpd sin(phi) + offset (clipped at clip if given), x gear_gain in gear; a pump
    delivering its charge evenly over pulse after the sampling edge; refd 0.95 ns after the
    sampling edge, at the pfd's flip-flop pfd_ref_delay later (1.8 ns), the retimer's output
    0.15 ns after refd and the /8's release window 0.65 .. 1.15 ns after it; after a wake the VCO
    runs start_df off its table at start_share of its amplitude from 12 to 228 ns, then settled."""
    v = [round(0.1 * k, 3) for k in range(13)]
    f = []
    for temp in TEMPS:
        f.append([[f_mid + kvco * (x - 0.6) - (band - 16) * band_step + tc_hz_per_c * (temp - 27.0)
                   for x in v] for band in range(32)])
    phase = np.linspace(-math.pi, math.pi, 721)
    gears = []
    for g in (1.0, gear_gain):
        i = kpd * g * np.sin(phase)
        if clip is not None:
            i = np.clip(i, -clip * g, clip * g)
        gears.append(list(i + offset))
    t_resp = [0.0, pulse[0], pulse[1], 20e-9]
    return {
        "temps_c": TEMPS,
        "f_ref_hz": 250e6,
        "vco": {"vtune_v": v, "fine_code": [7, 7, 7], "f_hz": f, "fine_unit_hz": [unit] * 3,
                "fine_unit_f_hz": [4.0e9] * 3, "fine_ramp_t_s": [0.0, 1e-6, 2e-6],
                "fine_ramp_share": [0.0, 0.5, 1.0], "amplitude_v": [0.5] * 3},
        "vco_start": {"t_s": [12e-9, 100e-9, 228e-9], "df_hz": [[start_df] * 3] * 3,
                      "amp_share": [[start_share] * 3] * 3},
        "sspd": {"phase_rad": list(phase), "i_mean_a": [gears] * 3,
                 "kpd_a_per_rad": [[kpd, kpd * gear_gain]] * 3, "offset_a": [offset] * 3,
                 "response_t_s": t_resp, "response_share": [[0.0, 0.0, 1.0, 1.0]] * 3,
                 "vout_v": 0.6, "out_conductance_s": [[0.0, 0.0]] * 3, "release_q_c": [0.0] * 3,
                 "release_delay_s": [1.6e-9] * 3, "release_t_s": [0.0, 20e-9], "release_share": [[1.0, 1.0]] * 3},
        "filter": {"r_ohm": [r] * 3, "r_gear_ohm": [r_gear or r / 3] * 3, "c1_f": [c1] * 3,
                   "c2_f": [c2] * 3,
                   "taps_v": {"low": [0.4] * 3, "mid": [0.6] * 3, "high": [0.8] * 3},
                   "leak_a": [leak] * 3},
        "fll": {"dz_s": [1.7e-9] * 3, "i_pump_a": [15e-6] * 3, "t_reset_s": [t_reset] * 3,
                "act_min_s": [1.7e-9] * 3},
        "dividers": {"div8_release_s": [0.9e-9] * 3, "div8_rstn_s": [0.15e-9] * 3,
                     "div8_first_s": [0.2e-9] * 3, "pfd_ref_delay_s": [pfd_ref_delay] * 3,
                     "fdiv_delay_s": [0.3e-9] * 3, "refd_delay_s": [0.1e-9] * 3,
                     "sample_delay_s": [3.15e-9] * 3},
        "window": {"v_lo_v": [0.25] * 3, "v_hi_v": [0.95] * 3, "hyst_v": [0.015] * 3,
                   "t_lo_v": [0.53] * 3, "t_hi_v": [0.70] * 3, "vptat_v": [0.44, 0.60, 0.87]},
    }


def leaf_paths(tree, prefix=""):
    for key, value in tree.items():
        path = f"{prefix}{key}"
        if isinstance(value, dict):
            yield from leaf_paths(value, path + ".")
        else:
            yield path


def set_path(tree, path, value):
    keys = path.split(".")
    node = tree
    for key in keys[:-1]:
        node = node[key]
    if value is None:
        del node[keys[-1]]
    else:
        node[keys[-1]] = value


def test_example_case_loads_and_says_what_it_is():
    p = load(EXAMPLE)
    tree = json.loads(EXAMPLE.read_text())
    assert "not a bench output" in tree["note"].lower()
    assert p.vco_f_hz.shape == (3, 32, p.vco_vtune_v.size)
    assert p.sspd_i_mean_a.shape == (3, 2, p.sspd_phase_rad.size)


def test_every_key_is_required():
    tree = synthetic()
    Params(tree)
    for path in leaf_paths(tree):
        broken = copy.deepcopy(tree)
        set_path(broken, path, None)
        with pytest.raises(ParamsError):
            Params(broken)


@pytest.mark.parametrize("path, value", [
    ("vco.f_hz", "4 GHz"),
    ("filter.c1_f", [32e-12, 32e-12]),
    ("filter.r_ohm", [8e3, float("nan"), 8e3]),
    ("filter.c2_f", [2e-12, -2e-12, 2e-12]),
    ("vco.vtune_v", [0.0, 0.3, 0.2, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3]),
    ("vco.vtune_v", [0.3 + 0.05 * k for k in range(13)]),
    ("sspd.phase_rad", list(np.linspace(-1, 1, 721))),
    ("sspd.kpd_a_per_rad", [2e-6, 2e-6, 2e-6]),
    ("sspd.response_share", [[0.0, 0.0, 0.5, 0.6]] * 3),
    ("vco.fine_ramp_share", [0.0, 0.7, 0.5]),
    ("vco.fine_code", [15, 7, 16]),
    ("window.v_hi_v", [0.2, 0.2, 0.2]),
    ("temps_c", [27.0, -40.0, 125.0]),
    ("f_ref_hz", -250e6),
    ("vdd", "1.2 V"),
])
def test_garbled_values_fail(path, value):
    tree = synthetic()
    set_path(tree, path, value)
    with pytest.raises(ParamsError):
        Params(tree)


@pytest.mark.parametrize("key", ["pfd_ref_delay_s", "div8_rstn_s", "div8_first_s"])
def test_a_set_without_the_release_figures_says_so(key):
    """A set measured before the /8's release was retimed on refd has no retimer or ref-path
    delay: it is refused, naming the key."""
    tree = synthetic()
    del tree["dividers"][key]
    with pytest.raises(ParamsError, match=rf"dividers\.{key} is missing: the /8's release is retimed"):
        Params(tree)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ParamsError):
        load(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"temps_c": [-40, 27')
    with pytest.raises(ParamsError):
        load(bad)
    bad.write_text("[1, 2, 3]")
    with pytest.raises(ParamsError):
        load(bad)


def test_temperature_interpolation_is_piecewise_linear_and_held():
    temps = np.array(TEMPS)
    values = np.array([1.0, 2.0, 4.0])
    assert params.interp_temp(temps, values, -40) == pytest.approx(1.0)
    assert params.interp_temp(temps, values, -6.5) == pytest.approx(1.5)
    assert params.interp_temp(temps, values, 76.0) == pytest.approx(3.0)
    assert params.interp_temp(temps, values, 150.0) == pytest.approx(4.0)
    assert params.interp_temp(temps, values, -60.0) == pytest.approx(1.0)
    with pytest.raises(ParamsError):
        params.interp_temp(temps, values, float("nan"))


def test_a_set_at_one_temperature_holds_its_figures():
    tree = json.loads(EXAMPLE.read_text())
    one = copy.deepcopy(tree)
    keep = 1  # 27 C

    def pick(node, n):
        if isinstance(node, dict):
            return {key: pick(value, n) for key, value in node.items()}
        if isinstance(node, list) and len(node) == n:
            return [node[keep]]
        return node

    n = len(tree["temps_c"])
    one = pick(one, n)
    one["temps_c"] = [tree["temps_c"][keep]]
    p, full = Params(one), Params(tree)
    for t in (-40.0, 27.0, 125.0):
        assert p.at(p.filter_r_ohm, t) == full.filter_r_ohm[keep]
        assert np.array_equal(p.at(p.sspd_i_mean_a, t), full.sspd_i_mean_a[keep])
        assert np.array_equal(p.at(p.vco_f_hz, t), full.vco_f_hz[keep])
