"""Loop parameters from a corner's parameter set"""

import json
import math
from pathlib import Path

import numpy as np

BANDS = 32
FINE_UNITS = 15
GEARS = 2
WINDOW_EDGES_V = (0.25, 0.95)
# refd edge -> retimer output (rstn), -> first fdiv edge; that edge from its clk2g edge; pfd ref path
RELEASE_KEYS = ("div8_rstn_s", "div8_release_s", "div8_first_s", "pfd_ref_delay_s")


class ParamsError(ValueError):
    pass


def _get(tree, path):
    node = tree
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise ParamsError(f"parameter {path} is missing")
        node = node[key]
    return node


def _array(tree, path, shape=None, positive=False, ascending=False):
    """The value at path as a float array of the given shape (None: any length in that axis)."""
    value = _get(tree, path)
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParamsError(f"parameter {path} is not numeric: {error}") from None
    if shape is not None:
        if array.ndim != len(shape) or any(want is not None and got != want
                                           for got, want in zip(array.shape, shape)):
            raise ParamsError(f"parameter {path} has shape {array.shape}, wanted {shape}")
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ParamsError(f"parameter {path} is empty or holds a value that is not finite")
    if positive and np.any(array <= 0):
        raise ParamsError(f"parameter {path} must be positive")
    if ascending and np.any(np.diff(array) <= 0):
        raise ParamsError(f"parameter {path} must be strictly ascending")
    return array


class Params:
    """A corner's parameter set, checked, as float arrays (first axis: temperature).

    with_start=False is the one fallback for a set without the VCO's start after a wake (the
    "vco_start" section of bench blocks' start part): bench loop's comparison, which never
    wakes the loop, measures no start; vco_start_t_s is then None and a wake raises. Every row
    that wakes the loop loads with the default, so a set measured before the start part fails
    there."""

    def __init__(self, tree, source="<dict>", with_start=True):
        self.source = str(source)
        self.tree = tree
        t = _array(tree, "temps_c", (None,), ascending=True)
        self.temps_c = t
        n = t.size

        # oscillator
        self.vco_vtune_v = _array(tree, "vco.vtune_v", (None,), ascending=True)
        if self.vco_vtune_v[0] > WINDOW_EDGES_V[0] or self.vco_vtune_v[-1] < WINDOW_EDGES_V[1]:
            raise ParamsError("vco.vtune_v must span at least 0.25 .. 0.95 V")
        nv = self.vco_vtune_v.size
        self.vco_fine_code = _array(tree, "vco.fine_code", (n,))
        if np.any((self.vco_fine_code < 0) | (self.vco_fine_code > FINE_UNITS)):
            raise ParamsError("vco.fine_code lies outside 0..15")
        self.vco_f_hz = _array(tree, "vco.f_hz", (n, BANDS, nv), positive=True)
        self.vco_fine_unit_hz = _array(tree, "vco.fine_unit_hz", (n,), positive=True)
        self.vco_fine_unit_f_hz = _array(tree, "vco.fine_unit_f_hz", (n,), positive=True)
        self.vco_fine_ramp_t_s = _array(tree, "vco.fine_ramp_t_s", (None,), ascending=True)
        self.vco_fine_ramp_share = _array(tree, "vco.fine_ramp_share", (self.vco_fine_ramp_t_s.size,))
        share = self.vco_fine_ramp_share
        if self.vco_fine_ramp_t_s[0] < 0 or np.any(np.diff(share) < 0) or share[0] < 0 \
                or abs(share[-1] - 1.0) > 0.02 or np.any(share > 1.02):
            raise ParamsError("vco.fine_ramp_share must rise from 0 to 1 against time from the switch")
        self.vco_amplitude_v = _array(tree, "vco.amplitude_v", (n,), positive=True)

        # the VCO's start after en: frequency less its settled value, and the amplitude's share
        # of its settled value, against time after en (held at the first point before it, none
        # after the last)
        self.vco_start_t_s = None
        if with_start or "vco_start" in tree:
            if "vco_start" not in tree:
                raise ParamsError("parameter vco_start is missing: the VCO's start after a wake "
                                  "(bench blocks' start part); a set measured before it cannot run a wake")
            self.vco_start_t_s = _array(tree, "vco_start.t_s", (None,), ascending=True)
            k = self.vco_start_t_s.size
            if self.vco_start_t_s[0] < 0 or k < 2:
                raise ParamsError("vco_start.t_s must hold times after en, at least two")
            self.vco_start_df_hz = _array(tree, "vco_start.df_hz", (n, k))
            self.vco_start_amp_share = _array(tree, "vco_start.amp_share", (n, k), positive=True)
            if np.any(np.abs(self.vco_start_df_hz) > 200e6) or np.any(self.vco_start_amp_share > 3.0):
                raise ParamsError("vco_start: a frequency deviation over 200 MHz or an amplitude over "
                                  "3 x its settled value is not a start the model takes")

        # sub-sampling detector and pump
        self.sspd_phase_rad = _array(tree, "sspd.phase_rad", (None,), ascending=True)
        ph = self.sspd_phase_rad
        if ph[0] < -math.pi - 1e-6 or ph[-1] > math.pi + 1e-6 or ph[-1] - ph[0] < 2 * math.pi - 0.2:
            raise ParamsError("sspd.phase_rad must cover one VCO period, -pi .. pi")
        self.sspd_i_mean_a = _array(tree, "sspd.i_mean_a", (n, GEARS, ph.size))
        self.sspd_kpd_a_per_rad = _array(tree, "sspd.kpd_a_per_rad", (n, GEARS), positive=True)
        self.sspd_offset_a = _array(tree, "sspd.offset_a", (n,))
        self.sspd_response_t_s = _array(tree, "sspd.response_t_s", (None,), ascending=True)
        self.sspd_response_share = _array(tree, "sspd.response_share", (n, self.sspd_response_t_s.size))
        rs = self.sspd_response_share
        # the share may dip below 0 or pass 1 on the way (the steering's switching moves charge
        # out and back within the pulse: to -2.25 of the cycle's charge at slow, 125 C), but it
        # starts from none and ends near the whole charge
        if self.sspd_response_t_s[0] < 0 or np.any(np.abs(rs[:, 0]) > 0.05) or np.any(np.abs(rs) > 4.0) \
                or np.any(rs[:, -1] < 0.9) or np.any(rs[:, -1] > 1.1):
            raise ParamsError("sspd.response_share must go from 0 to between 0.9 and 1.1 of the cycle's charge")
        # the pump's output conductance in each gear, about the level v_out of i_mean_a
        self.sspd_vout_v = float(_array(tree, "sspd.vout_v", (), positive=True))
        self.sspd_out_conductance_s = _array(tree, "sspd.out_conductance_s", (n, GEARS))
        # the gear's release: its charge, its delay after the sampling edge and its share in time
        self.sspd_release_q_c = _array(tree, "sspd.release_q_c", (n,))
        self.sspd_release_delay_s = _array(tree, "sspd.release_delay_s", (n,))
        self.sspd_release_t_s = _array(tree, "sspd.release_t_s", (None,), ascending=True)
        self.sspd_release_share = _array(tree, "sspd.release_share", (n, self.sspd_release_t_s.size))
        if self.sspd_release_t_s[0] < 0 or np.any(self.sspd_release_delay_s < 0) \
                or np.any(np.abs(self.sspd_release_share) > 4.0):
            raise ParamsError("sspd.release_* must give a share against time from the release, after the sampling edge")
        # the reference frequency at which bench sspd averaged i_mean_a
        if "f_ref_hz" in _get(tree, "sspd"):
            self.sspd_f_ref_hz = float(_array(tree, "sspd.f_ref_hz", (), positive=True))
        else:
            self.sspd_f_ref_hz = float(_array(tree, "f_ref_hz", (), positive=True))
        # the pump's rails: the supply where the set gives it, else the ends of the VCO's grid
        if "vdd" in tree:
            self.rail_v = (0.0, float(_array(tree, "vdd", (), positive=True)))
        else:
            self.rail_v = (float(self.vco_vtune_v[0]), float(self.vco_vtune_v[-1]))

        # loop filter
        self.filter_r_ohm = _array(tree, "filter.r_ohm", (n,), positive=True)
        self.filter_r_gear_ohm = _array(tree, "filter.r_gear_ohm", (n,), positive=True)
        self.filter_c1_f = _array(tree, "filter.c1_f", (n,), positive=True)
        self.filter_c2_f = _array(tree, "filter.c2_f", (n,), positive=True)
        self.filter_taps_v = {name: _array(tree, f"filter.taps_v.{name}", (n,), positive=True)
                              for name in ("low", "mid", "high")}
        self.filter_leak_a = _array(tree, "filter.leak_a", (n,))
        # standby leakage against vtune, the VCO on the node (bench blocks' filter part); a set
        # without the table holds leak_a at every vtune
        self.filter_leak_vtune_v = None
        if "leak_table_a" in tree.get("filter", {}):
            self.filter_leak_vtune_v = _array(tree, "filter.leak_vtune_v", (None,), ascending=True)
            self.filter_leak_table_a = _array(tree, "filter.leak_table_a", (n, self.filter_leak_vtune_v.size))

        # frequency-locked helper
        self.fll_dz_s = _array(tree, "fll.dz_s", (n,), positive=True)
        self.fll_i_pump_a = _array(tree, "fll.i_pump_a", (n,), positive=True)
        self.fll_t_reset_s = _array(tree, "fll.t_reset_s", (n,), positive=True)
        self.fll_act_min_s = _array(tree, "fll.act_min_s", (n,), positive=True)

        # dividers, the retimer of div_rstn and the pfd's ref-path delay
        for key in RELEASE_KEYS:
            if not isinstance(tree.get("dividers"), dict) or key not in tree["dividers"]:
                raise ParamsError(f"parameter dividers.{key} is missing: the /8's release is retimed on "
                                  "refd and matched in the pfd's ref path, and bench blocks' helper part "
                                  "measures it (a set measured before that cannot run the re-phase)")
        self.div8_release_s = _array(tree, "dividers.div8_release_s", (n,), positive=True)
        self.div8_rstn_s = _array(tree, "dividers.div8_rstn_s", (n,), positive=True)
        self.div8_first_s = _array(tree, "dividers.div8_first_s", (n,), positive=True)
        self.pfd_ref_delay_s = _array(tree, "dividers.pfd_ref_delay_s", (n,), positive=True)
        self.fdiv_delay_s = _array(tree, "dividers.fdiv_delay_s", (n,), positive=True)
        self.refd_delay_s = _array(tree, "dividers.refd_delay_s", (n,), positive=True)
        self.sample_delay_s = _array(tree, "dividers.sample_delay_s", (n,), positive=True)

        # window comparators
        self.window_v_lo_v = _array(tree, "window.v_lo_v", (n,), positive=True)
        self.window_v_hi_v = _array(tree, "window.v_hi_v", (n,), positive=True)
        if np.any(self.window_v_hi_v <= self.window_v_lo_v):
            raise ParamsError("window.v_hi_v must lie above window.v_lo_v")
        self.window_hyst_v = _array(tree, "window.hyst_v", (n,), positive=True)
        self.window_t_lo_v = _array(tree, "window.t_lo_v", (n,), positive=True)
        self.window_t_hi_v = _array(tree, "window.t_hi_v", (n,), positive=True)
        self.window_vptat_v = _array(tree, "window.vptat_v", (n,), positive=True)

        if n == 1:
            self._hold_single_temperature()

    def _hold_single_temperature(self):
        """A set measured at one temperature (bench loop's, at its corner) holds its figures at
        every temperature: each per-temperature array is repeated over a second point 1 C above."""
        for name, value in list(vars(self).items()):
            if isinstance(value, np.ndarray) and value.ndim >= 1 and value.shape[0] == 1 and name != "temps_c":
                setattr(self, name, np.repeat(value, 2, axis=0))
        self.filter_taps_v = {name: np.repeat(value, 2, axis=0) for name, value in self.filter_taps_v.items()}
        self.temps_c = np.array([self.temps_c[0], self.temps_c[0] + 1.0])

    def at(self, values, temp_c):
        """Piecewise-linear interpolation in temperature over temps_c (held at the ends), along
        the first axis of values."""
        return interp_temp(self.temps_c, values, temp_c)


def interp_temp(temps_c, values, temp_c):
    """values[i] belongs to temps_c[i]: the value at temp_c, linear between the two temperatures
    around it and held beyond the first and last."""
    values = np.asarray(values, dtype=float)
    i, w = temp_weight(temps_c, temp_c)
    return (1.0 - w) * values[i] + w * values[i + 1]


def temp_weight(temps_c, temp_c):
    """Index i and weight w such that a value at temp_c is (1 - w) v[i] + w v[i + 1]."""
    t = float(temp_c)
    if not math.isfinite(t):
        raise ParamsError(f"temperature {temp_c!r} is not finite")
    temps = temps_c
    if t <= temps[0]:
        return 0, 0.0
    if t >= temps[-1]:
        return len(temps) - 2, 1.0
    i = int(np.searchsorted(temps, t, side="right")) - 1
    return i, (t - temps[i]) / (temps[i + 1] - temps[i])


def load(path):
    """The parameter set that bench `blocks` wrote for one corner (JSON, each per-temperature list
    in the order of temps_c), checked: a key that the model reads and that is missing or
    malformed raises ParamsError, so that the model never runs on a figure not measured."""
    path = Path(path)
    try:
        tree = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParamsError(f"{path}: {error}") from None
    if not isinstance(tree, dict):
        raise ParamsError(f"{path}: the parameter set is not a JSON object")
    return Params(tree, path)
