"""The loop, one step a reference edge

At each sampling edge k the VCO's lead phi_k = 2 pi (theta_k - round(theta_k)) gives the pump's
charge q_k = (i_mean(phi_k) + g_out (vtune_k - v_out)) T_b, delivered over the following periods by
the measured response, and the period in which the gear falls adds the gear's release charge;
the filter's exact period map gives vtune's state and its integral, theta_{k+1} = theta_k +
(f(band, n, mean vtune, T) + df_start(t - t_wake)) T_ref, and the /16, the PFD and the dead-zone
pump run on the same period's edges. After a wake the VCO's measured start (bench blocks' start
part) moves f by df_start and scales the pump's charge by the amplitude's share a(t - t_wake).
"""

import bisect
import math
from typing import NamedTuple

import numpy as np

from model import dividers, fll as fll_, loop_filter, sampler as sampler_, vco as vco_, window as window_
from model.params import interp_temp
from model.pfd import Pfd, leading_width_s

TWO_PI = 2.0 * math.pi
TAPS = ("low", "mid", "high")
ELEMENT_TEMP_STEP_C = 0.05  # filter, detector and timing figures are refreshed on this grid
VCO_TEMP_STEP_C = 1e-3      # the VCO table is refreshed on this one (0.3 kHz at 0.3 MHz/C)


class Controls(NamedTuple):
    en: int = 1
    cb: int = 16
    fb: int = 7
    iso: int = 0
    preset: int = 0
    psel: int = 1
    tsel: int = 0
    gear: int = 0
    fll_en: int = 0
    act_clr: int = 0
    div_rstn: int = 1


class Output:
    __slots__ = ("lo", "hi", "act", "cnt_edges", "vtune_v", "phase_error_s", "slips", "f_vco_hz")

    def __init__(self, lo, hi, act, cnt_edges, vtune_v, phase_error_s, slips, f_vco_hz):
        self.lo, self.hi, self.act = lo, hi, act
        self.cnt_edges, self.vtune_v = cnt_edges, vtune_v
        self.phase_error_s, self.slips, self.f_vco_hz = phase_error_s, slips, f_vco_hz

    def __repr__(self):
        return (f"Output(lo={self.lo}, hi={self.hi}, act={self.act}, cnt_edges={self.cnt_edges}, "
                f"vtune_v={self.vtune_v:.4f}, slips={self.slips}, f_vco_hz={self.f_vco_hz:.6g})")


class Loop:
    """The PLL around the logic. State: the VCO's phase (whole cycles and fraction at the present
    sampling edge), C1 and vtune, the fine units' ramps, the /16's next edge and the /2's parity,
    the PFD and act, and the charges still on their way to the filter."""

    def __init__(self, p, temp_c=27.0, f_ref_hz=250e6, band=16, fine=7, vtune_v=0.6, phase_s=0.0,
                 seed=1, div_offset=None):
        self.p = p
        self.temp_c = float(temp_c)
        self.f_ref_hz = float(f_ref_hz)
        self.vco = vco_.Vco(p)
        self.sampler = sampler_.Sampler(p)
        self.rng = np.random.default_rng(seed)
        self.t_s = 0.0
        self.v1 = self.v2 = float(vtune_v)
        self.band = int(band)
        self.fine = int(fine)
        self.fine_settled = float(fine)
        self.ramps = []
        self._vco_key = None
        self._elements_key = None
        self._maps = {}
        self._refresh_vco()
        f = self._frequency(self.v2, self.fine_settled)
        self.f_last = f
        self.cyc = 0
        self.fr = (float(phase_s) * f) % 1.0
        self.parity = int(self.rng.integers(2))
        offset = int(self.rng.integers(16)) if div_offset is None else int(div_offset)
        self.c_next = 1 + offset
        self.fdiv_count = 0
        self.pending = []
        self.rstn = True
        self.rstn_wanted = True
        self.pfd_from_s = -math.inf
        self.pfd = Pfd()
        self.pfd_widest_s = 0.0     # the widest finished pfd pulse so far (a bench may reset it)
        self.fll = fll_.Fll()
        self.window = window_.Window()
        self.en = True
        self.charges = []
        self.release_charges = []   # the gear's release, on its way to the filter
        self.gear_last = None
        self._last_ctl = None
        self.restart_phase = None
        self.t_wake = None          # the last restart's time while its start lasts, else None

    # ---- element data at the present temperature and reference ----

    def _refresh_vco(self):
        key = (self.band, round(self.temp_c / VCO_TEMP_STEP_C))
        if key != self._vco_key:
            self.vgrid, self.va, self.vb = self.vco.curve(self.band, key[1] * VCO_TEMP_STEP_C)
            self._vco_key = key

    def _refresh_elements(self):
        key = (round(self.temp_c / ELEMENT_TEMP_STEP_C), self.f_ref_hz)
        if key == self._elements_key:
            return
        p, t = self.p, key[0] * ELEMENT_TEMP_STEP_C
        e = {}
        for name in ("filter_r_ohm", "filter_r_gear_ohm", "filter_c1_f", "filter_c2_f", "filter_leak_a",
                     "fll_dz_s", "fll_i_pump_a", "fll_t_reset_s", "fll_act_min_s", "div8_release_s",
                     "div8_rstn_s", "div8_first_s", "pfd_ref_delay_s",
                     "fdiv_delay_s", "refd_delay_s", "sample_delay_s", "window_v_lo_v", "window_v_hi_v",
                     "window_hyst_v", "window_t_lo_v", "window_t_hi_v", "window_vptat_v"):
            e[name] = float(interp_temp(p.temps_c, getattr(p, name), t))
        e["taps"] = [float(interp_temp(p.temps_c, p.filter_taps_v[name], t)) for name in TAPS]
        e["leak_table_a"] = (None if p.filter_leak_vtune_v is None
                             else interp_temp(p.temps_c, p.filter_leak_table_a, t))
        e["char"] = [self.sampler.characteristic(t, g) for g in (0, 1)]
        e["pieces"] = self.sampler.pieces(t)
        e["g_out"] = [self.sampler.conductance(t, g) for g in (0, 1)]
        e["release_q"], e["release_pieces"] = self.sampler.release(t)
        e["period"] = 1.0 / self.f_ref_hz
        e["refd_offset"] = dividers.refd_offset_s(e["refd_delay_s"], e["sample_delay_s"], e["period"])
        # the pfd's flip-flop sees refd after its own ref-path delay
        e["pfd_ref_offset"] = dividers.refd_offset_s(e["refd_delay_s"] + e["pfd_ref_delay_s"],
                                                     e["sample_delay_s"], e["period"])
        if self._elements_key is not None and self.en:
            # the sampling edge moves with its delay from refin: the VCO is sampled that much later
            shift = e["sample_delay_s"] - self.el["sample_delay_s"]
            self.t_s += shift
            self.fr += self.f_last * shift
            whole = math.floor(self.fr)
            self.cyc += whole
            self.fr -= whole
        self.el = e
        self._elements_key = key
        self._maps = {}

    def period_map(self, gear, iso, preset, psel):
        """The filter's map over one period in this mode (cached until the temperature moves)."""
        key = (gear, iso, preset, psel)
        m = self._maps.get(key)
        if m is None:
            e = self.el
            r = e["filter_r_gear_ohm"] if gear else e["filter_r_ohm"]
            tap = e["taps"][min(psel, 2)] if preset else None
            m = loop_filter.PeriodMap(r, e["filter_c1_f"], e["filter_c2_f"], e["period"], e["pieces"],
                                      joined=not iso, preset_tap=tap,
                                      i_const=-e["filter_leak_a"] if iso else 0.0)
            self._maps[key] = m
        return m

    def release_map(self, iso=0, preset=0, psel=1):
        """The filter's map over one period in gear 0 for the gear's release charge."""
        key = ("release", iso, preset, psel)
        m = self._maps.get(key)
        if m is None:
            e = self.el
            tap = e["taps"][min(psel, 2)] if preset else None
            m = loop_filter.PeriodMap(e["filter_r_ohm"], e["filter_c1_f"], e["filter_c2_f"], e["period"],
                                      e["release_pieces"], joined=not iso, preset_tap=tap,
                                      i_const=-e["filter_leak_a"] if iso else 0.0)
            self._maps[key] = m
        return m

    def _frequency(self, v, fine):
        return vco_.evaluate(self.vgrid, self.va, self.vb, fine, v)

    def fine_at(self, t):
        """Fine units in at t: the settled count plus each ramping switch's share."""
        if not self.ramps:
            return self.fine_settled
        share = self.vco.share
        return self.fine_settled + sum(d * share(t - t0) for t0, d in self.ramps)

    def _settle_ramps(self, t):
        end = self.vco.ramp_end_s
        done = [(t0, d) for t0, d in self.ramps if t - t0 >= end]
        if done:
            self.fine_settled += sum(d for _, d in done)
            self.ramps = [(t0, d) for t0, d in self.ramps if t - t0 < end]

    @property
    def vtune_v(self):
        return self.v2

    @property
    def f_vco_hz(self):
        return self._frequency(self.v2, self.fine_at(self.t_s)) if self.en else 0.0

    # ---- one call of the logic's bench ----

    def step(self, n_edges, ctl):
        """Advance n_edges reference edges with the controls held; returns an Output.

        clk_cnt is fdiv/4, so it stops while div_rstn holds the /8; a change of div_rstn takes
        effect at the step's first refd edge (the retimer's clock). A release raises rstn at that
        edge + div8_rstn; the pfd counts the refd edges that reach its flip-flop (pfd_ref_delay
        later) after that, and the first fdiv edge falls within a VCO period of the release
        window's middle. en = 0 is standby: the VCO, the pump and the
        dividers stop and the comparators are off; the filter holds, with the leak while iso = 1;
        at en = 1 the VCO restarts at a random phase from the seeded generator."""
        n = int(n_edges)
        if n < 1:
            raise ValueError("a step is at least one reference edge")
        if ctl != self._last_ctl:
            if not (0 <= ctl.cb < self.p.vco_f_hz.shape[1]) or not (0 <= ctl.fb <= 15) \
                    or ctl.psel not in (0, 1, 2):
                raise ValueError(f"controls out of range: {ctl}")
            self._last_ctl = ctl
        self._refresh_elements()
        if ctl.cb != self.band:
            self.band = int(ctl.cb)
        self._refresh_vco()
        if ctl.fb != self.fine:
            self._settle_ramps(self.t_s)
            self.ramps.append((self.t_s, ctl.fb - self.fine))
            self.fine = int(ctl.fb)
        self.fll.clear_input(bool(ctl.act_clr))
        self.rstn_wanted = bool(ctl.div_rstn)
        if not ctl.en:
            return self._standby(n, ctl)
        if not self.en:
            self._restart()
        return self._run(n, ctl)

    def _restart(self):
        """The VCO starts again at a random phase (or at restart_phase, in cycles, where a bench
        sets it); the /2 at a random parity. Its frequency and amplitude then follow the measured
        start after en (see start_offsets)."""
        if self.p.vco_start_t_s is None:
            raise ValueError("the parameter set holds no VCO start (vco_start): it cannot wake the loop")
        self.en = True
        self.t_wake = self.t_s
        self.fr = float(self.rng.random())
        if self.restart_phase is not None:
            self.fr = float(self.restart_phase) % 1.0
        self.parity = int(self.rng.integers(2))
        self.c_next = self.cyc + 1 + int(self.rng.integers(16))
        self.pending = []
        self.charges = []
        self.release_charges = []

    def start_offsets(self, t0, n, period):
        """The start after the last restart over n periods from t0: each period's frequency
        deviation df(t - t_wake) at its middle (Hz) and the amplitude's share a(t - t_wake) /
        a_settled at its sampling edge, both interpolated in time on the measured grid and in
        temperature, held at the grid's first point before it; None once the grid has ended
        (the VCO settled: df = 0, share 1)."""
        if self.t_wake is None:
            return None
        p = self.p
        grid = p.vco_start_t_s
        if t0 - self.t_wake > grid[-1]:
            self.t_wake = None
            return None
        df = interp_temp(p.temps_c, p.vco_start_df_hz, self.temp_c)
        share = interp_temp(p.temps_c, p.vco_start_amp_share, self.temp_c)
        k = np.arange(n)
        at_mid = t0 + (k + 0.5) * period - self.t_wake
        at_edge = t0 + k * period - self.t_wake
        dfs = np.where(at_mid > grid[-1], 0.0, np.interp(at_mid, grid, df))
        shares = np.where(at_edge > grid[-1], 1.0, np.interp(at_edge, grid, share))
        return dfs.tolist(), shares.tolist()

    def standby_leak_a(self, vtune):
        """The current that standby draws off vtune's node at vtune (A, positive: the node falls):
        linear in vtune between the measured points and held beyond them, at the element
        temperature; leak_a alone where the set has no table."""
        e = self.el
        if e["leak_table_a"] is None:
            return e["filter_leak_a"]
        return float(np.interp(vtune, self.p.filter_leak_vtune_v, e["leak_table_a"]))

    def _standby(self, n, ctl):
        e = self.el
        h = n * e["period"]
        r = e["filter_r_gear_ohm"] if ctl.gear else e["filter_r_ohm"]
        tap = e["taps"][min(ctl.psel, 2)] if ctl.preset else None
        leak = -self.standby_leak_a(self.v2) if ctl.iso else 0.0
        self.v1, self.v2 = loop_filter.hold(self.v1, self.v2, h, r, e["filter_c1_f"], e["filter_c2_f"],
                                            leak, tap)
        self.en = False
        self.t_wake = None
        self.gear_last = int(ctl.gear)
        self.release_charges = []
        self.t_s += h
        self._settle_ramps(self.t_s)
        self.window.off()
        self.rstn = self.rstn_wanted
        if not self.rstn:
            self.pfd.clear()
        return Output(0, 0, int(self.fll.act), 0, self.v2, np.full(n, np.nan), 0, 0.0)

    def _run(self, n, ctl):
        e = self.el
        T = e["period"]
        m = self.period_map(ctl.gear, ctl.iso, ctl.preset, ctl.psel)
        joined = not ctl.iso
        phi11, phi12, phi21, phi22 = m.phi
        psi1, psi2 = m.psi
        c1_, c2_, cint = m.c
        gammas = m.gamma
        lags = m.lags
        charges = (self.charges + [0.0] * lags)[:lags] if joined else [0.0] * lags
        grid = self.sampler.grid
        char = e["char"][1 if ctl.gear else 0]
        g_out, v_out = e["g_out"][1 if ctl.gear else 0], self.p.sspd_vout_v
        # the gear's release: its charge enters at this step's first sampling edge when gear falls
        rel = self.release_charges if joined else []
        if joined and self.gear_last == 1 and not ctl.gear and e["release_q"] != 0.0:
            rm = self.release_map(ctl.iso, ctl.preset, ctl.psel)
            rel = [e["release_q"]] + [0.0] * (rm.lags - 1)
        rel_gammas = self.release_map(ctl.iso, ctl.preset, ctl.psel).gamma if rel else ()
        p0, p1 = grid[0], grid[-1]
        t_b = self.sampler.t_bench_s
        vgrid, va, vb = self.vgrid, self.va, self.vb
        vmin, vmax = vgrid[0], vgrid[-1]
        rail_lo, rail_hi = self.p.rail_v
        c2 = e["filter_c2_f"]
        fdiv_delay = e["fdiv_delay_s"]
        release, rstn_delay, first = e["div8_release_s"], e["div8_rstn_s"], e["div8_first_s"]
        refd_off, pfd_off = e["refd_offset"], e["pfd_ref_offset"]
        dz, i_pump = e["fll_dz_s"], e["fll_i_pump_a"]
        t_reset, act_min = e["fll_t_reset_s"], e["fll_act_min_s"]
        quiet = min(dz, act_min - t_reset)
        fll_on = bool(ctl.fll_en) and joined
        clearing = bool(ctl.act_clr)
        tsel = bool(ctl.tsel)
        if tsel:
            lo_th, hi_th = e["window_t_lo_v"], e["window_t_hi_v"]
        else:
            lo_th, hi_th = e["window_v_lo_v"], e["window_v_hi_v"]
        hyst = e["window_hyst_v"]
        vptat = e["window_vptat_v"]
        win = self.window
        pfd, fll = self.pfd, self.fll
        share = self.vco.share
        v1, v2 = self.v1, self.v2
        t, cyc, fr, f_last = self.t_s, self.cyc, self.fr, self.f_last
        c_next, fdiv_count, pending = self.c_next, self.fdiv_count, self.pending
        rstn = self.rstn
        fine = self.fine_settled
        ramps = self.ramps
        lo, hi = win.lo, win.hi
        errors = [0.0] * n
        start = self.start_offsets(t, n, T)
        if start is not None:
            start_df, start_share = start
        cnt = 0
        slips = 0
        bl = bisect.bisect_right
        mean_current = sampler_.mean_current
        for k in range(n):
            # detector: the VCO's lead at this sampling edge, and its charge
            w = fr - 1.0 if fr >= 0.5 else fr
            errors[k] = w / f_last
            if joined:
                phi = TWO_PI * w
                if p0 < phi < p1:
                    j = bl(grid, phi) - 1
                    i_mean = char[j] + (phi - grid[j]) * (char[j + 1] - char[j]) / (grid[j + 1] - grid[j])
                else:
                    i_mean = mean_current(phi, grid, char)
                if start is not None:
                    # the detector's gain follows the tank's amplitude
                    i_mean *= start_share[k]
                i_mean += g_out * (v2 - v_out)
                if lags == 1:
                    charges[0] = i_mean * t_b
                else:
                    charges.insert(0, i_mean * t_b)
                    charges.pop()
            # filter over the period: state at the next edge and the mean of vtune
            n1 = phi11 * v1 + phi12 * v2 + c1_
            n2 = phi21 * v1 + phi22 * v2 + c2_
            s = psi1 * v1 + psi2 * v2 + cint
            if joined:
                for (g1, g2, g), q in zip(gammas, charges):
                    n1 += g1 * q
                    n2 += g2 * q
                    s += g * q
                if rel:
                    for (g1, g2, g), q in zip(rel_gammas, rel):
                        n1 += g1 * q
                        n2 += g2 * q
                        s += g * q
                    rel = [0.0] + rel[:-1]
                    if not any(rel):
                        rel = []
            vbar = s / T
            # VCO over the period
            if ramps:
                fine = self.fine_settled + sum(d * share(t + 0.5 * T - t0) for t0, d in ramps)
            if vbar <= vmin:
                f = va[0] - fine * vb[0]
            elif vbar >= vmax:
                f = va[-1] - fine * vb[-1]
            else:
                j = bl(vgrid, vbar) - 1
                x = (vbar - vgrid[j]) / (vgrid[j + 1] - vgrid[j])
                f = va[j] + x * (va[j + 1] - va[j]) - fine * (vb[j] + x * (vb[j + 1] - vb[j]))
            if start is not None:
                f += start_df[k]
            dth = f * T
            t_end = t + T
            # refd edge of this period; a change of div_rstn takes effect there (retimed on refd);
            # tp: the refd edge of this period at the pfd's flip-flop
            tr = t + refd_off
            tp = t + pfd_off
            if rstn != self.rstn_wanted:
                rstn = self.rstn_wanted
                if rstn:
                    theta_r = fr + (tr - t) * f
                    centre = dividers.release_centre_s(release, rstn_delay, first, f)
                    c_next = cyc + dividers.first_cycle_after_release(theta_r, f, centre, fdiv_delay,
                                                                      (self.parity - cyc) % 2)
                    # the pfd leaves reset when the retimer's output rises
                    self.pfd_from_s = tr + rstn_delay
                else:
                    pending = []
                pfd.clear()
            # /16 edges from the VCO's crossings, and clk_cnt = fdiv/4
            if rstn:
                d = c_next - cyc
                while d <= fr + dth:
                    pending.append(t + (d - fr) / f + fdiv_delay)
                    fdiv_count += 1
                    if fdiv_count == dividers.FDIV_PER_CNT:
                        fdiv_count = 0
                        cnt += 1
                    c_next += dividers.VCO_PER_FDIV
                    d += dividers.VCO_PER_FDIV
            # PFD and the dead-zone pump on this period's edges, in time order
            q_fll = 0.0
            if rstn:
                if not pending:
                    due = ()
                elif len(pending) == 1:
                    if pending[0] < t_end:
                        due, pending = pending, []
                    else:
                        due = ()
                else:
                    pending.sort()
                    due = [x for x in pending if x < t_end]
                    pending = pending[len(due):]
                ref_done = tp <= self.pfd_from_s
                if len(due) == 1 and not ref_done and pfd.up_since is None and pfd.dn_since is None \
                        and -quiet < due[0] - tp < quiet:
                    # a pair of edges closer than the dead zone and act_min: no charge, no act
                    width = abs(due[0] - tp) + t_reset
                    if width > self.pfd_widest_s:
                        self.pfd_widest_s = width
                else:
                    for te in due:
                        if not ref_done and tp <= te:
                            q_fll += self._pfd_edge(pfd.ref_edge(tp), tp, "up", dz, i_pump, t_reset,
                                                    act_min, clearing)
                            ref_done = True
                        q_fll += self._pfd_edge(pfd.div_edge(te), te, "dn", dz, i_pump, t_reset,
                                                act_min, clearing)
                    if not ref_done:
                        q_fll += self._pfd_edge(pfd.ref_edge(tp), tp, "up", dz, i_pump, t_reset,
                                                act_min, clearing)
                    # a pulse still high conducts to the end of the period
                    if pfd.up_since is not None:
                        q_fll += fll.conduct("up", pfd.up_since, t_end, dz, i_pump)
                        fll.flag(t_end - pfd.up_since, act_min, clearing)
                    elif pfd.dn_since is not None:
                        q_fll += fll.conduct("dn", pfd.dn_since, t_end, dz, i_pump)
                        fll.flag(t_end - pfd.dn_since, act_min, clearing)
            if fll_on and q_fll != 0.0:
                n2 += q_fll / c2
            # rails of the pump
            if n2 < rail_lo:
                n2 = rail_lo
            elif n2 > rail_hi:
                n2 = rail_hi
            if n1 < rail_lo:
                n1 = rail_lo
            elif n1 > rail_hi:
                n1 = rail_hi
            v1, v2 = n1, n2
            # phase, and a slip when the nearest stable point moves by other than the period's
            # whole cycles
            m_old = cyc + (1 if fr >= 0.5 else 0)
            fr += dth
            whole = math.floor(fr)
            cyc += whole
            fr -= whole
            if cyc + (1 if fr >= 0.5 else 0) - m_old != round(dth):
                slips += 1
            f_last = f
            t = t_end
            # window comparators, as window.lo_output and window.hi_output
            vin = vptat if tsel else v2
            lo = vin < lo_th or (lo and vin <= lo_th + hyst)
            hi = vin > hi_th or (hi and vin >= hi_th - hyst)
            if ramps and t - ramps[0][0] >= self.vco.ramp_end_s:
                self.v1, self.v2, self.t_s = v1, v2, t
                self._settle_ramps(t)
                ramps = self.ramps
                if not ramps:
                    fine = self.fine_settled
        self.v1, self.v2, self.t_s = v1, v2, t
        self.cyc, self.fr, self.f_last = cyc, fr, f_last
        self.c_next, self.fdiv_count, self.pending = c_next, fdiv_count, pending
        self.rstn = rstn
        self.charges = charges if joined else []
        self.release_charges = rel
        self.gear_last = int(ctl.gear)
        win.lo, win.hi = lo, hi
        return Output(int(lo), int(hi), int(fll.act), cnt, v2, np.array(errors), slips, f_last)

    def _pfd_edge(self, done, t, started, dz, i_pump, t_reset, act_min, clearing):
        """Book a PFD edge with the pump: a finished pulse's last charge and its act, or the
        start of a new pulse."""
        if done is None:
            pfd = self.pfd
            if (pfd.up_since if started == "up" else pfd.dn_since) == t:
                self.fll.new_pulse()
            return 0.0
        kind, rise, end = done
        charge = self.fll.conduct(kind, rise, end, dz, i_pump)
        width = leading_width_s(end - rise, t_reset)
        self.pfd_widest_s = max(self.pfd_widest_s, width)
        self.fll.flag(width, act_min, clearing)
        return charge
