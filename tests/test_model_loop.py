"""The edge-by-edge loop against known answers: the type-2 loop's static phase after a frequency
step, the continuous loop's step response, the linearised loop of model/rows.py, free-running
counts and slips, the helper's pull from a harmonic, the re-phase, standby and wake."""

import math
import time

import numpy as np
import pytest
from scipy import signal
from scipy.optimize import brentq

from model import linear, rows
from model.loop import Controls, Loop
from model.params import Params, ParamsError
from test_model_params import EXAMPLE, synthetic

KPD, KVCO = 2.2e-6, -150e6
LOCK = Controls(cb=16, fb=7)


def sized(fc, **more):
    r, c1, c2 = linear.size_filter(KPD, KVCO, fc, 2.5 / 0.6, 4.0)
    return Params(synthetic(kpd=KPD, kvco=KVCO, r=r, c1=c1, c2=c2, **more)), (r, c1, c2)


def test_static_phase_after_a_frequency_step_is_the_detector_offset():
    """Type 2: after the reference moves by 50 kHz (the VCO by 0.8 MHz) the loop returns to the
    phase where the pump's mean current is zero, asin(-offset/K_pd), and vtune to where f = 16 f_ref."""
    offset = -50e-9
    p = Params(synthetic(offset=offset))
    loop = Loop(p, band=16, fine=7, vtune_v=0.6, phase_s=0.0, seed=3, div_offset=0)
    static = math.asin(-offset / KPD) / (2 * math.pi * 4.0e9)
    out = loop.step(20000, LOCK)
    assert out.phase_error_s[-1] == pytest.approx(static, abs=0.005e-12)
    loop.f_ref_hz = 250.05e6
    out = loop.step(40000, LOCK)
    assert np.max(np.abs(out.phase_error_s)) > 5e-12
    assert out.phase_error_s[-1] == pytest.approx(static * 4.0e9 / 4.0008e9, abs=0.005e-12)
    assert out.vtune_v == pytest.approx(0.6 + (16 * 250.05e6 - 4.0e9) / KVCO, abs=1e-6)
    assert out.slips == 0
    assert out.f_vco_hz == pytest.approx(16 * 250.05e6, rel=1e-9)


def test_phase_step_follows_the_continuous_loop():
    """At a bandwidth of 1/1000 of the reference the sampled error after a 5 ps start is the
    continuous loop's 1/(1 + T(s)) step response to 0.5 % of the step."""
    p, (r, c1, c2) = sized(0.25e6)
    e0 = 5e-12
    loop = Loop(p, band=16, fine=7, vtune_v=0.6, phase_s=e0, seed=3, div_offset=0)
    n = 8000
    out = loop.step(n, LOCK)
    c = c1 + c2
    tau = r * c1 * c2 / c
    num = np.polymul([c, 0, 0], [tau, 1])
    den = np.polyadd(num, KPD * 2 * math.pi * abs(KVCO) * np.array([r * c1, 1]))
    _, y = signal.step(signal.lti(num, den), T=np.arange(n) / 250e6)
    assert np.max(np.abs(out.phase_error_s - e0 * y)) < 0.005 * e0
    assert np.min(out.phase_error_s) < -0.1 * e0      # it overshoots, as a 62 degree loop does


@pytest.mark.parametrize("gear", [0, 1])
def test_loop_is_the_linearised_loop_of_the_rows(gear):
    """The design's 2.5 MHz loop with a pump response spread over three periods, plain and geared
    (x4, R/2): the edge-by-edge error after a 1 ps start against the state-space loop of
    model/rows.py."""
    p, (r, _, _) = sized(2.5e6, pulse=(1e-9, 9e-9), r_gear=4.0e3)
    lin = rows.LinearLoop(p, rows.LockPoint(27.0, 16, 0.6, 4.0e9, KVCO), gear)
    a, b, c = lin.state_space()
    e0 = 1e-12
    loop = Loop(p, band=16, fine=7, vtune_v=0.6, phase_s=e0, seed=3, div_offset=0)
    n = 600
    out = loop.step(n, Controls(cb=16, fb=7, gear=gear))
    ref = -2 * math.pi * 4.0e9 * e0           # the reference a step behind: the VCO leads by e0
    x = np.zeros(a.shape[0])
    want = []
    for _ in range(n):
        want.append((c @ x - ref) / (2 * math.pi * 4.0e9))
        x = a @ x + b * ref
    assert np.max(np.abs(out.phase_error_s - np.array(want))) < 0.002 * e0


def test_free_running_count_and_slips():
    """Pump open (iso = 1, no leak): f = f(vtune) exactly, clk_cnt = f/64, and the sampled phase
    slips once for each cycle that f gains on 16 f_ref."""
    p = Params(synthetic())
    loop = Loop(p, band=16, fine=7, vtune_v=0.5, seed=3)
    out = loop.step(64000, Controls(cb=16, fb=7, iso=1))
    assert out.f_vco_hz == pytest.approx(4.015e9, rel=1e-12)
    assert abs(out.cnt_edges - 16060) <= 1
    assert out.slips == round(15e6 * 64000 / 250e6)
    # the count carries across steps
    total = sum(loop.step(10, Controls(cb=16, fb=7, iso=1)).cnt_edges for _ in range(640))
    assert abs(total - 1606) <= 1
    # a higher band (more capacitance) and a higher vtune are slower
    assert loop.step(1, Controls(cb=17, fb=7, iso=1)).f_vco_hz == pytest.approx(3.985e9, rel=1e-9)


def test_fine_unit_ramps_in():
    """One unit in: half its step at 1 us (the ramp's share), all of it after the ramp."""
    p = Params(synthetic())
    loop = Loop(p, band=16, fine=7, vtune_v=0.6, seed=3)
    out = loop.step(250, Controls(cb=16, fb=8, iso=1))
    assert out.f_vco_hz == pytest.approx(4.0e9 - 0.5e6, abs=5e3)
    assert loop.f_vco_hz == pytest.approx(4.0e9 - 0.5e6, abs=5e3)
    out = loop.step(500, Controls(cb=16, fb=8, iso=1))
    assert out.f_vco_hz == pytest.approx(4.0e9 - 1e6, abs=1.0)
    loop.step(1000, Controls(cb=16, fb=5, iso=1))
    assert loop.f_vco_hz == pytest.approx(4.0e9 + 2e6, abs=1.0)


def test_fine_step_error_is_the_ramp_answer():
    """One unit (1 MHz) ramped in linearly over 2 us: while it ramps, a type-2 loop lags by
    d(omega)/dt / omega_n^2 with omega_n^2 = K_pd 2 pi |K_vco| / (C1 + C2): 2 pi 1 MHz / 2 us / 6.08e13 s^-2 = 0.0517 rad, 2.06 ps."""
    p = Params(synthetic())
    loop = Loop(p, band=16, fine=7, vtune_v=0.6, seed=3, div_offset=0)
    out = loop.step(1000, Controls(cb=16, fb=8))
    wn2 = KPD * 2 * math.pi * abs(KVCO) / 34.1e-12
    lag = -2 * math.pi * 1e6 / 2e-6 / wn2 / (2 * math.pi * 4.0e9)
    assert np.mean(out.phase_error_s[250:450]) == pytest.approx(lag, rel=0.03, abs=0)
    assert np.min(out.phase_error_s) == pytest.approx(lag, rel=0.1, abs=0)
    out = loop.step(10000, Controls(cb=16, fb=8))
    assert out.phase_error_s[-1] == pytest.approx(0.0, abs=0.002e-12)
    # f_table(v) - u (f_table(v)/f_u)^3 = 4 GHz, the unit taken at the table's own f (4.001 GHz)
    def f_at(v):
        table = 4.0e9 + KVCO * (v - 0.6)
        return table - 1e6 * (table / 4.0e9) ** 3 - 4.0e9
    v = brentq(f_at, 0.5, 0.7, xtol=1e-12)
    assert out.vtune_v == pytest.approx(v, abs=1e-7)
    assert v == pytest.approx(0.6 - 1.00075e6 / abs(KVCO), abs=1e-8)


@pytest.mark.parametrize("ratio, f_mid, vtune", [(17, 4.3e9 - 300e6 * 0.6, 1 / 6), (15, 3.9e9, 1.1)])
def test_harmonic_start_holds_without_the_helper_and_is_pulled_with_it(ratio, f_mid, vtune):
    """A steep VCO (300 MHz/V) started at 17 x or 15 x the reference: the detector holds it there
    (its stable points repeat every VCO period) and the PFD sets act; with the helper's pump on
    it is pulled to 16 x and locks without a slip."""
    loop = Loop(Params(synthetic(kvco=-300e6, f_mid=f_mid)), band=16, fine=7, vtune_v=vtune, seed=3)
    out = loop.step(20000, LOCK)
    assert out.cnt_edges * 64 / 20000 == pytest.approx(ratio, abs=0.01)
    assert out.act
    out = loop.step(120000, Controls(cb=16, fb=7, fll_en=1))
    out = loop.step(20000, Controls(cb=16, fb=7, fll_en=1))
    assert out.cnt_edges * 64 / 20000 == pytest.approx(16.0, abs=0.001)
    assert out.slips == 0


def test_rephase_silences_act_and_a_stale_divider_phase_does_not():
    """Locked at 16 x with the /16 half a reference period off, act fires every cycle; after a
    re-phase (div_rstn low then high, act_clr) no act in 4096 reference cycles (the lock watch)."""
    p = Params(synthetic())
    loop = Loop(p, band=16, fine=7, vtune_v=0.6, seed=3, div_offset=14)   # fdiv 2.25 ns after the pfd's refd
    out = loop.step(16, LOCK)
    assert out.act
    held = loop.step(8, Controls(cb=16, fb=7, div_rstn=0))
    assert held.cnt_edges == 0
    released = loop.step(8, Controls(cb=16, fb=7, act_clr=1))
    assert (loop.c_next - loop.parity) % 2 == 0       # on the /2's own phase
    out = loop.step(4096, LOCK)
    assert not out.act
    assert out.cnt_edges == 1024


def test_act_sets_from_the_offset_plus_the_reset_width():
    """With t_reset = 0.3 ns and act_min = 1.7 ns, refd at the pfd's flip-flop 1.8 ns after the
    sampling edge: fdiv 1.5 ns after it sets act (1.8 ns of UP), 1.25 ns does not (1.55 ns);
    neither is beyond the pump's dead zone, so vtune does not move."""
    p = Params(synthetic(t_reset=0.3e-9))
    for offset, act in ((11, True), (10, False)):
        loop = Loop(p, band=16, fine=7, vtune_v=0.6, seed=3, div_offset=offset)
        out = loop.step(64, Controls(cb=16, fb=7, fll_en=1))
        assert out.act == act
        assert out.vtune_v == pytest.approx(0.6, abs=1e-9)


def test_standby_droop_and_random_restart():
    """500 us of standby with 0.5 nA off vtune: 7.33 mV down; the VCO restarts at a phase from the
    seeded generator, of either sign over 32 wakes, and the same seed gives the same phases."""
    def wakes(seed):
        p = Params(synthetic(leak=0.5e-9))
        loop = Loop(p, band=16, fine=7, vtune_v=0.6, seed=seed, div_offset=0)
        loop.step(100, LOCK)
        v0 = loop.vtune_v
        phases = []
        for k in range(32):
            out = loop.step(125000 if k == 0 else 10, Controls(cb=16, fb=7, en=0, iso=1))
            if k == 0:
                assert v0 - out.vtune_v == pytest.approx(0.5e-9 * 500e-6 / 34.1e-12, rel=0.01, abs=0)
                assert np.all(np.isnan(out.phase_error_s)) and out.cnt_edges == 0
                assert not out.lo and not out.hi
            phases.append(loop.step(1, Controls(cb=16, fb=7, iso=1)).phase_error_s[0])
        return np.array(phases)
    first = wakes(5)
    assert np.all(np.abs(first) <= 0.5 / 4.0e9)
    assert np.sum(first > 0) >= 8 and np.sum(first < 0) >= 8
    assert np.array_equal(first, wakes(5))
    assert not np.array_equal(first, wakes(6))


def test_restart_phase_set_by_a_bench():
    p = Params(synthetic())
    loop = Loop(p, band=16, fine=7, vtune_v=0.6, seed=5, div_offset=0)
    loop.restart_phase = 1.25
    loop.step(100, Controls(cb=16, fb=7, en=0, iso=1))
    out = loop.step(1, Controls(cb=16, fb=7, iso=1))
    assert out.phase_error_s[0] == pytest.approx(0.25 / 4.0e9, rel=1e-9, abs=0)


def test_pump_stops_at_the_rails():
    """The helper's pump held on (the VCO at 17 x, far above 16 x) drives vtune to the supply and
    no further; without a supply in the set, to the end of the VCO's grid."""
    tree = synthetic(kvco=-100e6, f_mid=4.3e9)
    for vdd, rail in ((None, 1.2), (1.0, 1.0)):
        if vdd is not None:
            tree["vdd"] = vdd
        loop = Loop(Params(tree), band=16, fine=7, vtune_v=0.6, seed=3)
        out = loop.step(20000, Controls(cb=16, fb=7, fll_en=1))
        assert out.vtune_v == pytest.approx(rail, abs=1e-9)
        assert out.act


def test_window_reads_vptat_with_tsel_and_vtune_without():
    p = Params(synthetic())
    seen = []
    for temp in (-40.0, 27.0, 125.0):
        loop = Loop(p, temp_c=temp, band=16, fine=7, vtune_v=0.6, seed=3)
        out = loop.step(4, Controls(cb=16, fb=7, tsel=1, iso=1))
        seen.append((out.lo, out.hi))
    assert seen == [(True, False), (False, False), (False, True)]
    loop = Loop(p, band=16, fine=7, vtune_v=0.97, seed=3)
    out = loop.step(4, Controls(cb=16, fb=7, iso=1))
    assert (out.lo, out.hi) == (False, True)
    loop = Loop(p, band=16, fine=7, vtune_v=0.2, seed=3)
    out = loop.step(4, Controls(cb=16, fb=7, iso=1))
    assert (out.lo, out.hi) == (True, False)


def test_preset_holds_vtune_at_the_tap():
    p = Params(synthetic())
    loop = Loop(p, band=16, fine=7, vtune_v=0.2, seed=3)
    out = loop.step(250, Controls(cb=16, fb=7, preset=1, psel=2, iso=1))
    assert out.vtune_v == pytest.approx(0.8, abs=1e-6)
    out = loop.step(250, Controls(cb=16, fb=7, preset=1, psel=0, iso=1))
    assert out.vtune_v == pytest.approx(0.4, abs=1e-6)
    out = loop.step(64000, Controls(cb=16, fb=7, preset=1, psel=1, iso=1))
    assert abs(out.cnt_edges - 16000) <= 1                  # f(0.6 V) = 4 GHz


def test_temperature_ramp_error_is_the_type2_ramp_answer():
    """A tank at -0.3 MHz/C heated at 2000 C/ms from -30 C, the temperature moved between steps
    of 4 edges: f drifts down at 600 GHz/s, so vtune must fall at 4 kV/s and the pump carry
    C dv/dt, which it does at phi = -C (df/dt) / (K_vco K_pd) = -0.062 rad, a lag of 2.5 ps (a
    hundredth of it at the specification's 20 C/ms)."""
    p = Params(synthetic(tc_hz_per_c=-0.3e6))
    start = -30.0
    loop = Loop(p, temp_c=start, band=16, fine=7, vtune_v=0.6 + 0.3e6 * (start - 27) / KVCO, seed=3,
                div_offset=0)
    rate = 2000.0 / 1e-3
    errors = []
    for k in range(3750):
        errors.append(loop.step(4, LOCK).phase_error_s)
        loop.temp_c += rate * 16e-9
    assert loop.temp_c == pytest.approx(90.0)
    errors = np.concatenate(errors)
    phi = -34.1e-12 * (-0.3e6 * rate) / (KVCO * KPD)
    assert phi == pytest.approx(-0.062, rel=1e-3)
    assert np.mean(errors[-4000:]) == pytest.approx(phi / (2 * math.pi * 4.0e9), rel=0.03, abs=0)
    assert np.max(np.abs(errors)) < 2 * abs(phi) / (2 * math.pi * 4.0e9)


def test_speed():
    """A ramp of 8.25 ms is about 2 million reference edges."""
    from model.params import load
    loop = Loop(load(EXAMPLE), band=15, fine=7, vtune_v=0.635, seed=1, div_offset=0)
    start = time.process_time()
    for _ in range(5000):
        loop.step(20, Controls(cb=15, fb=7))
    per_edge = (time.process_time() - start) / 100000
    assert per_edge < 15e-6


@pytest.mark.parametrize("df", [1e6, -1e6])
def test_start_after_a_wake_moves_the_phase_by_its_deviation(df):
    """Pump side open, so the VCO runs free after the wake: a start df off the table until 228 ns
    after en (held from en to the grid's first point, 12 ns) moves the phase by df over the 57
    reference periods whose middle lies inside it (4 ns each), against the same wake with none."""
    def wake(start_df):
        p = Params(synthetic(start_df=start_df))
        loop = Loop(p, band=16, fine=7, vtune_v=0.6, seed=5, div_offset=0)
        loop.restart_phase = 0.1
        loop.step(100, Controls(cb=16, fb=7, en=0, iso=1))
        return loop.step(100, Controls(cb=16, fb=7, iso=1)).phase_error_s
    moved = wake(df) - wake(0.0)
    assert moved[-1] == pytest.approx(df * 57 * 4e-9 / 4.0e9, rel=1e-6)
    assert moved[0] == pytest.approx(0.0, abs=1e-18)
    assert np.all(np.diff(moved[60:]) == pytest.approx(0.0, abs=1e-18))


def test_start_amplitude_scales_the_pump():
    """At half its amplitude after a wake the detector gives half its charge: the start's share
    reaches the pump, and only while the start lasts."""
    p = Params(synthetic(start_share=0.5))
    loop = Loop(p, band=16, fine=7, vtune_v=0.6, seed=5, div_offset=0)
    loop.step(10, Controls(cb=16, fb=7, en=0, iso=1))
    loop.step(1, Controls(cb=16, fb=7, iso=1))
    dfs, shares = loop.start_offsets(loop.t_s, 80, 4e-9)
    assert shares[0] == 0.5 and shares[50] == 0.5 and shares[-1] == 1.0
    assert dfs == [0.0] * 80


def test_a_set_without_the_start_cannot_wake():
    """A set measured before the start part fails to load; bench loop's comparison, which never
    wakes, loads it with with_start=False, and a wake on it raises."""
    tree = synthetic()
    del tree["vco_start"]
    with pytest.raises(ParamsError, match="vco_start"):
        Params(tree)
    p = Params(tree, with_start=False)
    loop = Loop(p, band=16, fine=7, vtune_v=0.6, seed=5, div_offset=0)
    loop.step(10, LOCK)
    loop.step(10, Controls(cb=16, fb=7, en=0, iso=1))
    with pytest.raises(ValueError, match="no VCO start"):
        loop.step(1, LOCK)


def test_standby_leak_follows_vtune_on_the_measured_table():
    """The standby leak is linear in vtune between the table's points and held beyond them; a set
    without the table holds leak_a; unequal temperatures interpolate."""
    tree = synthetic(leak=0.3e-9)
    p = Params(tree)
    loop = Loop(p, band=16, fine=7, vtune_v=0.6, seed=3)
    loop._refresh_elements()
    assert loop.standby_leak_a(0.9) == pytest.approx(0.3e-9)
    tree["filter"]["leak_vtune_v"] = [0.25, 0.6, 0.95]
    tree["filter"]["leak_table_a"] = [[-1e-9, 0.0, 2e-9], [-2e-9, 1e-9, 4e-9], [-3e-9, 2e-9, 6e-9]]
    loop = Loop(Params(tree), band=16, fine=7, vtune_v=0.6, seed=3)
    loop.temp_c = 27.0
    loop._refresh_elements()
    assert loop.standby_leak_a(0.6) == pytest.approx(1e-9)
    assert loop.standby_leak_a(0.775) == pytest.approx(2.5e-9)
    assert loop.standby_leak_a(0.1) == pytest.approx(-2e-9)
    assert loop.standby_leak_a(1.1) == pytest.approx(4e-9)
    loop.temp_c = 125.0
    loop._refresh_elements()
    assert loop.standby_leak_a(0.95) == pytest.approx(6e-9)
