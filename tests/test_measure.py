"""Short tests of the measurement code: signals with a known answer, tight enough to catch a
factor of 2, a swapped edge or a sign; unequal values in both orders where a worst is picked;
missing and garbled inputs, which must fail."""

import numpy as np
import pytest

from haglo import measure

F_REF = 250e6
F_OSC = 16 * F_REF


def uneven_time(stop, step=2e-12, seed=7):
    """Time points like a simulator's: uneven steps between 0.5 and 1.5 of step (fixed seed)."""
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(stop / step * 1.2)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def reference(t, vdd=1.2, delay=0.0):
    """A reference square wave with 50 ps linear edges, rising at delay + k/F_REF."""
    phase = ((t - delay) * F_REF + 0.25) % 1.0 - 0.25
    edge = 50e-12 * F_REF
    return vdd * np.clip(np.minimum(phase / edge + 0.5, (0.5 - phase) / edge + 0.5), 0, 1)


def test_crossings_rise_and_fall_are_not_swapped():
    t = uneven_time(2e-9)
    v = np.sin(2 * np.pi * 1e9 * t)
    rise = measure.crossings(t, v, 0.0, "rise")
    fall = measure.crossings(t, v, 0.0, "fall")
    assert rise[0] == pytest.approx(1e-9, abs=0.05e-12)
    assert fall[0] == pytest.approx(0.5e-9, abs=0.05e-12)


def test_phase_error_known_offset_and_sign():
    t = uneven_time(100e-9)
    late = 30e-12  # the oscillator's rising crossing comes 30 ps after each reference edge
    vosc = np.sin(2 * np.pi * F_OSC * (t - late))
    vref = reference(t)
    ref = measure.crossings(t, vref, 0.6, "rise")
    osc = measure.crossings(t, vosc, 0.0, "rise")
    _, error = measure.phase_error(ref, osc)
    assert np.allclose(error, late, atol=0.05e-12)
    early = np.sin(2 * np.pi * F_OSC * (t + late))
    _, error = measure.phase_error(ref, measure.crossings(t, early, 0.0, "rise"))
    assert np.allclose(error, -late, atol=0.05e-12)


def test_lock_figures_on_a_decaying_error():
    """An error that decays from 40 ps with a 20 ns time constant: the first usable reference
    edge is the one at 4 ns (the oscillator has an edge before it), so the start error is
    40 ps * exp(-4/20); ratio 16."""
    t = uneven_time(400e-9)
    tau = 20e-9
    delay = 40e-12 * np.exp(-t / tau)
    vosc = np.sin(2 * np.pi * F_OSC * (t - delay))
    figures = measure.lock_figures(t, reference(t), vosc, 0.6)
    assert figures["start_error_s"] == pytest.approx(40e-12 * np.exp(-4e-9 / tau), rel=0.01)
    assert figures["settled_pp_s"] < 0.05e-12
    assert figures["ratio"] == pytest.approx(16.0, abs=1e-5)


def test_ratio_tells_16_from_17_and_a_slow_oscillator():
    t = uneven_time(200e-9)
    for ratio in (16.0, 17.0, 15.9):
        vosc = np.sin(2 * np.pi * ratio * F_REF * t)
        figures = measure.lock_figures(t, reference(t), vosc, 0.6)
        assert figures["ratio"] == pytest.approx(ratio, abs=1e-5)


def test_settled_pp_sees_a_ripple():
    """A 1 ps peak ripple at f_ref/4 over the last cycles gives about 2 ps peak-to-peak."""
    t = uneven_time(200e-9)
    delay = 1e-12 * np.sin(2 * np.pi * F_REF / 4 * t + 0.3)
    vosc = np.sin(2 * np.pi * F_OSC * (t - delay))
    figures = measure.lock_figures(t, reference(t), vosc, 0.6)
    assert 1.6e-12 < figures["settled_pp_s"] < 2.05e-12


def test_peak_to_peak_either_order():
    assert measure.peak_to_peak([1.0, 3.0, 2.0]) == 2.0
    assert measure.peak_to_peak([3.0, 1.0, 2.0]) == 2.0


def test_duty_of_a_shifted_square():
    t = uneven_time(20e-9)
    v = np.sin(2 * np.pi * 4e9 * t) + 0.309  # above zero for 60% of each period
    assert measure.duty(t, v, 1e-9) == pytest.approx(0.6, abs=0.002)
    assert measure.duty(t, -v, 1e-9) == pytest.approx(0.4, abs=0.002)


def test_mean_power_on_uneven_points():
    t = uneven_time(10e-9)
    current = np.where(t < 5e-9, 10e-3, 20e-3)  # 10 mA then 20 mA
    mean = (5e-9 * 10e-3 + 4.9e-9 * 20e-3) / 9.9e-9
    assert measure.mean_power(t, 1.2, current, 0.0, 9.9e-9) == pytest.approx(1.2 * mean, rel=0.002)
    assert measure.mean_power(t, 1.2, current, 6e-9, 9e-9) == pytest.approx(24e-3, rel=1e-6)


def test_count_pulses():
    t = uneven_time(40e-9)
    v = reference(t, delay=0.5e-9)
    # edges at 4.5 .. 32.5 ns, and the pulse that rose at 0.5 ns is still high at 1 ns
    assert measure.count_pulses(t, v, 0.6, 1e-9, 33e-9) == 9
    assert measure.count_pulses(t, v, 0.6, 2.6e-9, 33e-9) == 8
    assert measure.count_pulses(t, np.zeros_like(t), 0.6, 1e-9, 33e-9) == 0


@pytest.mark.parametrize("bad", ["empty", "nan", "backwards", "short"])
def test_garbled_or_missing_input_fails(bad):
    t = uneven_time(100e-9)
    vref, vosc = reference(t), np.sin(2 * np.pi * F_OSC * t)
    if bad == "empty":
        t, vref, vosc = np.array([]), np.array([]), np.array([])
    elif bad == "nan":
        vosc[100] = np.nan
    elif bad == "backwards":
        t = t.copy()
        t[50] = t[49]
    elif bad == "short":
        t, vref, vosc = t[:2000], vref[:2000], vosc[:2000]
    with pytest.raises(measure.MeasureError):
        measure.lock_figures(t, vref, vosc, 0.6)


def test_no_oscillation_fails():
    t = uneven_time(100e-9)
    with pytest.raises(measure.MeasureError):
        measure.lock_figures(t, reference(t), np.zeros_like(t) + 0.1, 0.6)


def test_trajectory_error_known_answer_and_both_orders():
    period = 250e-12
    a = np.array([60e-12, 30e-12, 10e-12, 0.0])
    b = np.array([60e-12, 24e-12, 10e-12, 0.0])     # 6 ps off at one edge: 10 % of 60 ps
    assert measure.trajectory_error_pct(a, b, period) == pytest.approx(10.0, rel=1e-9)
    assert measure.trajectory_error_pct(a, a + 3e-12, period) == pytest.approx(5.0, rel=1e-9)
    assert measure.trajectory_error_pct(a, a - 3e-12, period) == pytest.approx(5.0, rel=1e-9)
    # the larger of two differences, wherever it stands
    c = np.array([60e-12, 27e-12, 22e-12, 0.0])
    assert measure.trajectory_error_pct(a, c, period) == pytest.approx(20.0, rel=1e-9)
    assert measure.trajectory_error_pct(c, a, period) == pytest.approx(20.0, rel=1e-9)


def test_trajectory_error_a_period_apart_is_the_same_point():
    period = 250e-12
    a = np.array([60e-12, 30e-12, 10e-12])
    assert measure.trajectory_error_pct(a - period, a, period) == pytest.approx(0.0, abs=1e-9)
    # a start one period off still counts as its error within the period: 61 ps, not 189 ps
    b = np.array([-189e-12, -219e-12])
    assert measure.trajectory_error_pct(b, b + 6.1e-12, period) == pytest.approx(10.0, rel=1e-6)


def test_trajectory_error_refuses_what_it_cannot_measure():
    with pytest.raises(measure.MeasureError):
        measure.trajectory_error_pct([1e-12, 2e-12], [1e-12], 250e-12)
    with pytest.raises(measure.MeasureError):
        measure.trajectory_error_pct([0.0, 1e-12], [0.0, 1e-12], 250e-12)
    with pytest.raises(measure.MeasureError):
        measure.trajectory_error_pct([1e-12, float("nan")], [1e-12, 0.0], 250e-12)
