"""Bench standby's measurement code on signals with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import standby  # noqa: E402
from haglo.measure import MeasureError  # noqa: E402

VDD = 1.2
FR = 250e6
F0 = 16 * FR


def power_run(i_mean=0.78e-3, ripple=2e-3, stop=26e-9, step=1e-12):
    """A reference at 250 MHz from 1 ns, and a supply current that pulses on each edge around a
    known mean (the pulses cancel over a whole cycle), on uneven steps; ngspice's sign: i(vdd) < 0."""
    t = np.cumsum(np.tile([0.5 * step, 1.5 * step], int(stop / step / 2)))
    phase = (t - 1e-9) * FR
    ref = np.where((phase >= 0) & (phase % 1.0 < 0.5), VDD, 0.0)
    current = i_mean + ripple * np.sin(2 * np.pi * phase)
    return {"time": t, "v(refin)": ref, "i(vdd)": -current}


def test_standby_power_mean_over_whole_cycles():
    power, current = standby.standby_power(power_run(), VDD)
    assert current == pytest.approx(0.78e-3, rel=1e-3)
    assert power == pytest.approx(VDD * 0.78e-3, rel=1e-3)


def test_standby_power_sign_and_inputs():
    data = power_run()
    data["i(vdd)"] = -data["i(vdd)"]
    with pytest.raises(MeasureError):
        standby.standby_power(data, VDD)
    with pytest.raises(MeasureError):
        standby.standby_power({k: v for k, v in power_run().items() if k != "i(vdd)"}, VDD)
    # too short for the cycles wanted
    with pytest.raises(MeasureError):
        standby.standby_power(power_run(stop=12e-9), VDD)


def test_held_leak_reads_the_tail():
    t = np.linspace(0, 5e-9, 501)
    i = np.where(t < 1e-9, -5e-9, -0.2e-9)
    assert standby.held_leak({"time": t, "i(vhold)": i}) == pytest.approx(-0.2e-9, rel=1e-6)
    with pytest.raises(MeasureError):
        standby.held_leak({"time": t})
    with pytest.raises(MeasureError):
        standby.held_leak({"time": t[:50], "i(vhold)": i[:50]})


def test_drift_and_its_frequency():
    # 0.5 nA fed into a node of 33 pF: the node alone loses it, 7.58 mV in 500 us, down
    d = standby.drift(-0.5e-9, 33e-12, 500e-6)
    assert d == pytest.approx(-7.576e-3, rel=1e-3)
    # f falls as vtune rises: a fall of vtune raises f
    assert standby.f_shift(d, 150e6) == pytest.approx(1.136e6, rel=1e-3)
    assert standby.f_shift(-d, 150e6) < 0
    with pytest.raises(MeasureError):
        standby.drift(-0.5e-9, 0.0)
    with pytest.raises(MeasureError):
        standby.drift(float("nan"), 33e-12)


def test_kvco_sign_and_value():
    assert standby.kvco(0.55, 4.01e9, 0.65, 3.995e9) == pytest.approx(150e6)
    assert standby.kvco(0.65, 3.995e9, 0.55, 4.01e9) == pytest.approx(150e6)
    with pytest.raises(MeasureError):
        standby.kvco(0.55, 3.995e9, 0.65, 4.01e9)
    with pytest.raises(MeasureError):
        standby.kvco(0.6, 4e9, 0.6, 4.1e9)


def test_lock_voltage_between_bracketing_runs():
    pts = [(0.25, 4.05e9), (0.6, 4.01e9), (0.95, 3.95e9)]
    assert standby.lock_voltage(pts) == pytest.approx(0.6 + 0.35 * 10 / 60)
    with pytest.raises(MeasureError):
        standby.lock_voltage([(0.25, 4.05e9), (0.6, 4.02e9)])


def test_sampling_errors_sign_and_wrap():
    period = 1 / F0
    offset = 30e-12
    samples = np.arange(1, 6) / FR
    lag = np.array([5e-12, -7e-12, 100e-12, -110e-12, 0.0])
    # each crossing lies offset + lag from its sampling instant, with the tank's crossings a
    # period before and after it (the one right after the instant is read, whichever it is)
    one = samples + offset + lag
    crossings = np.sort(np.concatenate([one - period, one, one + period]))
    errors = standby.sampling_errors(samples, crossings, offset, period)
    assert np.allclose(errors, lag, atol=1e-15)
    # a lag past half a period wraps to a lead
    e = standby.sampling_errors([0.0], [offset + 0.6 * period], offset, period)
    assert e[0] == pytest.approx(-0.4 * period)
    with pytest.raises(MeasureError):
        standby.sampling_errors([1e-9], [0.5e-9], offset, period)
    with pytest.raises(MeasureError):
        standby.sampling_errors([], [0.5e-9], offset, period)


def test_error_at_takes_the_last_instant_by_then():
    samples = np.array([1e-9, 2e-9, 3e-9])
    errors = np.array([1.0, 2.0, 3.0])
    assert standby.error_at(samples, errors, 2.5e-9) == (2.0, 2e-9)
    assert standby.error_at(samples, errors, 3e-9) == (3.0, 3e-9)
    with pytest.raises(MeasureError):
        standby.error_at(samples, errors, 0.5e-9)


def test_start_phase_places_the_crossing():
    # an oscillator at f, phase fnom t + phi0 + (f - fnom) t cycles, crossing where it reaches theta_c
    theta_c, f, fnom, offset, error, t0 = 0.23, 4.003e9, 4e9, -40e-12, 70e-12, 6.144e-9
    phi0 = standby.start_phase(theta_c, f, fnom, offset, error, t0)
    t = np.arange(t0 - 0.3e-9, t0 + 0.3e-9, 1e-15)
    cycles = f * t + phi0
    crossing = t[np.argmax((t > t0) & (np.abs((cycles - theta_c + 0.5) % 1.0 - 0.5) < 2e-6))]
    assert standby.wrap(crossing - t0 - offset, 1 / f) == pytest.approx(error, abs=2e-15)


def test_wake_schedule_follows_the_logic():
    sched = standby.wake_schedule(250, 16, 128)
    assert [count for count, _ in sched] == [16, 128, 106]
    assert [(c["iso"], c["gear"]) for _, c in sched] == [(1, 0), (0, 1), (0, 0)]
    assert all(c["fll_en"] == 0 and c["en"] == 1 for _, c in sched)
    assert [count for count, _ in standby.wake_schedule(20, 16, 128)] == [16, 4]


def test_tap_select_by_class():
    assert standby.tap_select(-40.0) == (0, 1)
    assert standby.tap_select(27.0) == (1, 0)
    assert standby.tap_select(125.0) == (0, 0)


def test_settled_is_the_window_mean_and_spread():
    samples = np.arange(10) * 1e-9
    errors = np.array([9.0, 9.0, 9.0, 1.0, 3.0, 2.0, 9.0, 9.0, 9.0, 9.0])
    mean, pp = standby.settled(samples, errors, 3e-9, 5e-9)
    assert mean == pytest.approx(2.0)
    assert pp == pytest.approx(2.0)
    with pytest.raises(standby.measure.MeasureError):
        standby.settled(samples, errors, 3.5e-9, 3.9e-9)
