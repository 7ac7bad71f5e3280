"""The model's loop elements one by one, each against an answer worked out another way."""

import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model import dividers, fll, loop_filter, sampler, vco, window
from model.params import Params
from model.pfd import Pfd
from test_model_params import synthetic

R, C1, C2 = 8.0e3, 32e-12, 2.1e-12


def ode(v1, v2, i, h, r=R, c1=C1, c2=C2):
    """The filter by numerical integration: v1' = (v2 - v1)/(R C1), v2' = (i - (v2 - v1)/R)/C2."""
    def rhs(_, y):
        return [(y[1] - y[0]) / (r * c1), (i - (y[1] - y[0]) / r) / c2, y[1]]
    sol = solve_ivp(rhs, (0, h), [v1, v2, 0.0], method="DOP853", rtol=1e-11, atol=1e-15)
    return sol.y[:, -1]


@pytest.mark.parametrize("v1, v2, i, h", [(0.6, 0.6, 1e-6, 4e-9), (0.5, 0.7, -3e-6, 1e-9),
                                          (0.7, 0.5, 0.0, 40e-9), (0.6, 0.62, 2e-7, 300e-9)])
def test_filter_segment_is_exact(v1, v2, i, h):
    got = loop_filter.segment(v1, v2, i, h, R, C1, C2)
    want = ode(v1, v2, i, h)
    assert got[0] == pytest.approx(want[0], abs=1e-9)
    assert got[1] == pytest.approx(want[1], abs=1e-9)
    assert got[2] == pytest.approx(want[2], abs=1e-18 + 1e-9 * h)
    # charge: the current's whole charge is on C1 and C2
    assert C1 * (got[0] - v1) + C2 * (got[1] - v2) == pytest.approx(i * h, abs=1e-21)


def test_period_map_delivers_the_charge_over_its_lags():
    """A charge delivered from 1 to 9 ns falls in three 4 ns periods; its whole charge lands, and
    the map agrees with the filter run piece by piece."""
    pieces = [(1e-9, 9e-9, 1.0)]
    m = loop_filter.PeriodMap(R, C1, C2, 4e-9, pieces)
    assert m.lags == 3
    q = 10e-15
    v1, v2, s_total = 0.6, 0.6, 0.0
    charges = [q, 0.0, 0.0]
    for k in range(3):
        v1, v2, s = m.apply(v1, v2, charges)
        s_total += s
        charges = [0.0] + charges[:2]
    assert C1 * (v1 - 0.6) + C2 * (v2 - 0.6) == pytest.approx(q, rel=1e-9, abs=0)
    # by hand: 1 ns idle, 8 ns at q/8 ns, 3 ns idle
    a = loop_filter.segment(0.6, 0.6, 0.0, 1e-9, R, C1, C2)
    b = loop_filter.segment(a[0], a[1], q / 8e-9, 8e-9, R, C1, C2)
    c = loop_filter.segment(b[0], b[1], 0.0, 3e-9, R, C1, C2)
    assert (v1, v2) == pytest.approx((c[0], c[1]), abs=1e-12)
    assert s_total == pytest.approx(a[2] + b[2] + c[2], rel=1e-12, abs=0)


def test_period_map_with_an_impulse_keeps_the_charge():
    """A response that has delivered 30 % at its first time point: that share lands at once."""
    pieces = sampler.response_pieces([0.5e-9, 1e-9, 3e-9], [0.3, 0.3, 1.0])
    m = loop_filter.PeriodMap(R, C1, C2, 4e-9, pieces)
    q = 10e-15
    v1, v2, _ = m.apply(0.6, 0.6, [q])
    assert C1 * (v1 - 0.6) + C2 * (v2 - 0.6) == pytest.approx(q, rel=1e-9, abs=0)
    a = loop_filter.segment(0.6, 0.6, 0.0, 0.5e-9, R, C1, C2)
    b = loop_filter.impulse(a[0], a[1], 0.3 * q, C2)
    c = loop_filter.segment(b[0], b[1], 0.0, 0.5e-9, R, C1, C2)
    d = loop_filter.segment(c[0], c[1], 0.7 * q / 2e-9, 2e-9, R, C1, C2)
    e = loop_filter.segment(d[0], d[1], 0.0, 1e-9, R, C1, C2)
    assert (v1, v2) == pytest.approx((e[0], e[1]), abs=1e-12)


def test_preset_ties_c1_to_the_tap():
    v1, v2 = loop_filter.hold(0.3, 0.3, 1e-6, R, C1, C2, i=1e-6, preset_tap=0.6)
    assert v1 == 0.6
    assert v2 == pytest.approx(0.6 + 1e-6 * R, abs=1e-9)


def test_standby_droop_is_leak_times_time_over_c():
    """0.5 nA for 500 us off C1 + C2 = 34.1 pF: 7.33 mV."""
    v1, v2 = loop_filter.hold(0.6, 0.6, 500e-6, R, C1, C2, i=-0.5e-9)
    assert 0.6 - v2 == pytest.approx(0.5e-9 * 500e-6 / (C1 + C2), rel=1e-3, abs=0)
    assert 0.6 - v2 == pytest.approx(7.33e-3, rel=2e-3)


def test_fine_unit_lowers_f_and_scales_as_f_cubed():
    assert vco.fine_step_hz(1e6, 4e9, 4.1e9) == pytest.approx(1e6 * 1.025 ** 3)
    assert vco.shifted_f_hz(4e9, 8, 7, 1e6, 4e9) == pytest.approx(4e9 - 1e6)
    assert vco.shifted_f_hz(4e9, 0, 7, 1e6, 4e9) == pytest.approx(4e9 + 7e6)


def test_vco_table_is_shifted_at_each_temperature_before_interpolation():
    """Tables measured at fine codes 15, 7 and 0 of one tank give one f at every temperature for
    the same fine code (each table solved for f_table - (7 - code) u (f_table/f_u)^3 = f)."""
    tree = synthetic()
    tree["vco"]["fine_code"] = [15, 7, 0]
    f = np.array(tree["vco"]["f_hz"])
    for row, code in ((0, 15), (2, 0)):
        table = f[row].copy()
        for _ in range(20):
            table = f[row] + (7 - code) * 1e6 * (table / 4e9) ** 3
        f[row] = table
    tree["vco"]["f_hz"] = f.tolist()
    osc = vco.Vco(Params(tree))
    for temp in (-40.0, -10.0, 27.0, 80.0, 125.0):
        assert osc.frequency_hz(16, 7, 0.6, temp) == pytest.approx(4.0e9, abs=1.0)
        # two more units: 2 MHz, each at its table's own f (8 units away at -40 C: 0.6 % more)
        assert osc.frequency_hz(16, 9, 0.6, temp) == pytest.approx(4.0e9 - 2e6, abs=15e3)
    assert osc.frequency_hz(16, 7, 0.7, 27.0) == pytest.approx(4.0e9 - 15e6, abs=1.0)
    assert osc.gain_hz_per_v(16, 7, 0.65, 27.0) == pytest.approx(-150e6, rel=1e-6)
    assert osc.frequency_hz(17, 7, 0.6, 27.0) == pytest.approx(4.0e9 - 30e6, abs=1.0)


def test_detector_lock_phase_and_charge():
    """i = kpd sin(phi) + offset is zero with a positive slope at asin(-offset/kpd)."""
    for offset in (-0.2e-6, 0.3e-6):
        p = Params(synthetic(offset=offset))
        s = sampler.Sampler(p)
        char = s.characteristic(27.0, 0)
        phi0 = sampler.lock_phase(s.grid, char)
        assert phi0 == pytest.approx(math.asin(-offset / 2.2e-6), abs=1e-4)
        slope = sampler.slope_a_per_rad(phi0, s.grid, char)
        assert slope == pytest.approx(2.2e-6 * math.cos(phi0), rel=1e-3, abs=0)
    assert sampler.charge_per_cycle(1e-6, 4e-9) == pytest.approx(4e-15, rel=1e-12, abs=0)
    assert sampler.mean_current(2 * math.pi + 0.5, s.grid, char) == pytest.approx(
        sampler.mean_current(0.5, s.grid, char))


def test_response_pieces_are_normalised():
    pieces = sampler.response_pieces([0.0, 1e-9, 2e-9, 10e-9], [0.1, 0.1, 0.7, 0.95])
    assert sum(f for _, _, f in pieces) == pytest.approx(1.0)
    assert pieces[0] == (0.0, 0.0, pytest.approx(0.1 / 0.95))
    assert sampler.response_centroid_s([(1e-9, 1.2e-9, 1.0)]) == pytest.approx(1.1e-9, rel=1e-12, abs=0)


def test_window_hysteresis_both_comparators():
    w = window.Window()
    seen = []
    for v in (0.6, 0.26, 0.249, 0.255, 0.264, 0.266, 0.6, 0.951, 0.94, 0.934, 0.6):
        w.update(v, 0.25, 0.95, 0.015)
        seen.append((w.lo, w.hi))
    assert seen == [(False, False), (False, False), (True, False), (True, False), (True, False),
                    (False, False), (False, False), (False, True), (False, True), (False, False),
                    (False, False)]


def test_pfd_pulses_and_dead_zone_pump():
    """UP (refd first) sinks 15 uA for the offset beyond DZ = 1.7 ns; DN sources; act from a
    width of act_min; the PFD saturates under a second refd edge."""
    dz, ip, t_reset = 1.7e-9, 15e-6, 0.15e-9
    for first, second, offset, sign in (("ref", "div", 2.5e-9, -1), ("div", "ref", 2.5e-9, 1),
                                        ("ref", "div", 1.0e-9, 0)):
        pfd, pump = Pfd(), fll.Fll()
        getattr(pfd, first + "_edge")(0.0)
        pump.new_pulse()
        kind, rise, end = getattr(pfd, second + "_edge")(offset)
        assert kind == ("up" if first == "ref" else "dn")
        charge = pump.conduct(kind, rise, end, dz, ip)
        assert charge == pytest.approx(sign * ip * max(0.0, offset - dz), abs=1e-22)
        pump.flag(end - rise + t_reset, 1.7e-9, False)
        assert pump.act == (offset + t_reset >= 1.7e-9)
    pfd = Pfd()
    assert pfd.ref_edge(0.0) is None and pfd.ref_edge(4e-9) is None
    assert pfd.div_edge(5e-9) == ("up", 0.0, 5e-9)


def test_act_holds_until_cleared_and_a_pulse_while_clearing_sets_it_after():
    pump = fll.Fll()
    pump.flag(2e-9, 1.7e-9, False)
    assert pump.act
    pump.clear_input(True)
    assert not pump.act
    pump.flag(2e-9, 1.7e-9, True)
    assert not pump.act
    pump.clear_input(False)
    assert pump.act


def test_first_divided_edge_after_release():
    """On the /2's parity, within one VCO period of refd + div8_release."""
    f = 4e9
    for theta in (0.0, 0.3, 0.9):
        for parity in (0, 1):
            c = dividers.first_cycle_after_release(theta, f, 4.1e-9, 0.3e-9, parity)
            assert (c - parity) % 2 == 0
            t_edge = (c - theta) / f + 0.3e-9
            assert 4.1e-9 - 1 / f <= t_edge < 4.1e-9 + 1 / f
    assert dividers.refd_offset_s(0.1e-9, 2.1e-9, 4e-9) == pytest.approx(2.0e-9, rel=1e-12, abs=0)


def test_a_response_that_dips_keeps_its_negative_piece():
    # charge taken back within the pulse: the share falls to -0.5 before it rises to 1
    pieces = sampler.response_pieces([0.0, 1e-9, 2e-9, 3e-9], [0.0, -0.5, 0.8, 1.0])
    fractions = [f for _, _, f in pieces]
    assert fractions == pytest.approx([-0.5, 1.3, 0.2], rel=1e-12, abs=0)
    assert sum(fractions) == pytest.approx(1.0, rel=1e-12, abs=0)


def with_release(tree, q=(30e-15, 40e-15, 20e-15), delay=1.6e-9, t=(0.0, 1e-9, 2e-9), share=(0.0, 0.5, 1.0)):
    """A parameter set with a gear's release: charge q at each temperature, delivered as share
    against time t from the release, delay after the sampling edge (and no output conductance
    unless the set has one)."""
    tree["sspd"].update({"release_q_c": list(q), "release_delay_s": [delay] * 3, "release_t_s": list(t),
                         "release_share": [list(share)] * 3})
    tree["sspd"].setdefault("vout_v", 0.6)
    tree["sspd"].setdefault("out_conductance_s", [[0.0, 0.0]] * 3)
    return tree


def test_release_pieces_start_at_the_release():
    """The release's share against time from the release, moved by its delay after the sampling
    edge, at a temperature between two measured ones."""
    s = sampler.Sampler(Params(with_release(synthetic())))
    q, pieces = s.release(76.0)
    assert q == pytest.approx(0.5 * (40e-15 + 20e-15), rel=1e-12, abs=0)
    want = [(1.6e-9, 2.6e-9, 0.5), (2.6e-9, 3.6e-9, 0.5)]
    for got, (a, b, f) in zip(pieces, want):
        assert got == pytest.approx((a, b, f), rel=1e-12, abs=1e-21)
    assert len(pieces) == 2


def test_release_charge_lands_on_c2_and_spreads_to_c1():
    """An impulse q at t_rel after the sampling edge: C2 takes it, and by the period's end the
    difference u = v2 - v1 = q/C2 has decayed as exp(-(T - t_rel)/tau), tau = R C1 C2/(C1 + C2),
    while the charge-weighted mean has risen by q/(C1 + C2)."""
    period, delay, q = 4e-9, 1.6e-9, 40e-15
    pieces = sampler.release_pieces([0.0, 20e-9], [1.0, 1.0], delay)
    m = loop_filter.PeriodMap(R, C1, C2, period, pieces)
    g1, g2, _ = m.gamma[0]
    c = C1 + C2
    tau = R * C1 * C2 / c
    u = q / C2 * math.exp(-(period - delay) / tau)
    assert (g1 * q, g2 * q) == pytest.approx((q / c - u * C2 / c, q / c + u * C1 / c), rel=1e-9, abs=0)


def test_release_delivered_over_periods_keeps_its_charge():
    """A release share spread over 20 ns reaches C1 and C2 whole over its periods."""
    period, q = 4e-9, 40e-15
    pieces = sampler.release_pieces([0.0, 2e-9, 20e-9], [0.0, 0.7, 1.0], 1.6e-9)
    m = loop_filter.PeriodMap(R, C1, C2, period, pieces)
    assert m.lags == 6
    v1, v2 = 0.6, 0.6
    p11, p12, p21, p22 = m.phi
    for g1, g2, _ in m.gamma:
        v1, v2 = p11 * v1 + p12 * v2 + g1 * q, p21 * v1 + p22 * v2 + g2 * q
    assert C1 * (v1 - 0.6) + C2 * (v2 - 0.6) == pytest.approx(q, rel=1e-9, abs=0)


def test_loop_adds_the_release_charge_when_gear_falls():
    """Two loops alike but for the release charge: after the first period in gear 0 their
    filters differ by the release map's first lag times the charge, and not before."""
    from model.loop import Controls, Loop
    runs = []
    for q in (0.0, 40e-15):
        p = Params(with_release(synthetic(), q=(q, q, q), t=(0.0, 20e-9), share=(1.0, 1.0)))
        loop = Loop(p, temp_c=27.0, vtune_v=0.6, phase_s=5e-12, div_offset=0)
        loop.step(5, Controls(gear=1, fll_en=0))
        before = (loop.v1, loop.v2)
        loop.step(1, Controls(gear=0, fll_en=0))
        runs.append((before, (loop.v1, loop.v2), loop))
    assert runs[1][0] == runs[0][0]
    g1, g2, _ = runs[1][2].release_map().gamma[0]
    q = 40e-15
    assert runs[1][1][0] - runs[0][1][0] == pytest.approx(g1 * q, rel=1e-9, abs=1e-15)
    assert runs[1][1][1] - runs[0][1][1] == pytest.approx(g2 * q, rel=1e-9, abs=1e-15)


def test_output_conductance_moves_the_mean_current():
    """i(phi, v) = i_mean(phi) + g_out (v - v_out), g_out between temperatures linearly."""
    assert sampler.at_vtune(1e-7, -11e-6, 0.5, 0.6) == pytest.approx(1e-7 + 1.1e-6, rel=1e-12, abs=0)
    tree = with_release(synthetic())
    tree["sspd"]["out_conductance_s"] = [[-1e-6, -10e-6], [-2e-6, -20e-6], [-4e-6, -40e-6]]
    s = sampler.Sampler(Params(tree))
    assert s.conductance(76.0, 1) == pytest.approx(-30e-6, rel=1e-12, abs=0)
    assert s.conductance(-50.0, 0) == pytest.approx(-1e-6, rel=1e-12, abs=0)


def test_loop_charge_follows_the_output_conductance():
    """Two loops alike but for g_out, vtune 0.1 V below v_out: after one period their filters
    differ by the period map's first lag times g_out (v - v_out) T_b."""
    from model.loop import Controls, Loop
    ends = []
    for g in (0.0, -10e-6):
        tree = with_release(synthetic())
        tree["sspd"]["out_conductance_s"] = [[g, g]] * 3
        p = Params(tree)
        loop = Loop(p, temp_c=27.0, vtune_v=0.5, phase_s=5e-12, div_offset=0)
        loop.step(1, Controls(gear=0, fll_en=0))
        ends.append((loop.v1, loop.v2, loop))
    g1, g2, _ = ends[1][2].period_map(0, 0, 0, 1).gamma[0]
    q = -10e-6 * (0.5 - 0.6) * 4e-9
    assert ends[1][0] - ends[0][0] == pytest.approx(g1 * q, rel=1e-9, abs=1e-15)
    assert ends[1][1] - ends[0][1] == pytest.approx(g2 * q, rel=1e-9, abs=1e-15)
