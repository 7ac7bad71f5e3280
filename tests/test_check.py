"""Bench check's lock phase from the slide, its check-run figures and the correction's sign, on
waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import check  # noqa: E402
from haglo import measure  # noqa: E402

VDD = 1.2
F_VCO = 4e9


def square(t, first_rise, period, high, ramp, vdd=VDD):
    """A CMOS clock of linear ramps: rising edges start at first_rise + k period, falling edges
    `high` after each rise; low before the first."""
    k = np.floor((t - first_rise) / period)
    phase = t - first_rise - k * period
    v = vdd * (np.clip(phase / ramp, 0, 1) - np.clip((phase - high) / ramp, 0, 1))
    v[t < first_rise] = 0.0
    return v


def test_tank_phase_at_counts_from_the_rising_crossing():
    osc = np.arange(10) * 250e-12 + 30e-12
    got = check.tank_phase_at([30e-12 + 62.5e-12, 30e-12 + 3 * 250e-12 + 125e-12], osc)
    assert got == pytest.approx([np.pi / 2, np.pi], rel=1e-12)
    with pytest.raises(measure.MeasureError):
        check.tank_phase_at([10e-12], osc)


def slide(p0, amp=0.33, third=0.04, steps=6, first=0.4):
    """The sampling edges of a slide (a tank of 4 GHz from 1 ns, the sampled phase moving on by
    1/steps of a period each 4 ns) and a held voltage A sin(phase - p0), compressed by a third
    harmonic, at each."""
    osc = 1e-9 + np.arange(0, 300) * 250e-12
    phase = first + np.arange(steps) * 2 * np.pi / steps
    edges = osc[16 * np.arange(steps) + 4] + (phase % (2 * np.pi)) / (2 * np.pi * F_VCO)
    x = phase - p0
    return edges, amp * np.sin(x) - third * amp * np.sin(3 * x), osc


@pytest.mark.parametrize("p0", [0.59, -0.4, 2.9])
def test_lock_phase_of_a_compressed_held_voltage(p0):
    edges, held, osc = slide(p0)
    got, amp, rms = check.find_lock_phase(edges, held, osc)
    assert got == pytest.approx(p0, abs=1e-9)
    assert amp == pytest.approx(0.33, rel=1e-9)
    # six points a period alias the third harmonic onto an alternating sequence, apart from the fit
    assert rms == pytest.approx(0.04 * 0.33 * abs(np.sin(3 * (0.4 - p0))), rel=1e-6, abs=1e-12)


def test_lock_phase_needs_the_whole_period():
    edges, held, osc = slide(0.5, steps=6)
    with pytest.raises(measure.MeasureError):
        check.find_lock_phase(edges[:4], held[:4], osc)
    edges, held, osc = slide(0.5, steps=12)
    with pytest.raises(measure.MeasureError):   # half a period in twelve steps of 30 degrees, then
        check.find_lock_phase(edges[:6], held[:6], osc)


def test_held_per_cycle_weights_the_hold_by_the_pulse():
    """ref falls at 2.15 ns and every 4 ns; the held voltage is 0.1 V in the hold after the first
    and -0.2 V after the second, with a glitch outside the pulse; pulse high 0.3..1.3 ns after."""
    t = np.arange(0, 11e-9, 1e-12)
    ref = VDD - square(t, 2.15e-9 - 10e-12, 4e-9, 2e-9, 20e-12)
    pulse = square(t, 2.45e-9, 4e-9, 1e-9, 20e-12)
    level = np.where(t < 6e-9, 0.1, -0.2)
    level = level + 0.5 * ((t % 4e-9 > 2.2e-9) & (t % 4e-9 < 2.35e-9))
    data = {"time": t, "v(xhaglo.ref)": ref, check.HELD[0]: level / 2, check.HELD[1]: -level / 2,
            check.HELD[2]: pulse}
    edges, held = check.held_per_cycle(data, VDD, 1.8e-9, after=1e-9)
    assert edges == pytest.approx([2.15e-9, 6.15e-9], abs=1e-12)
    assert held == pytest.approx([0.1, -0.2], abs=1e-6)


def check_run(offset, lock_point=20e-12, tref=6e-9, cycles=check.CHECK_CYCLES, miss=None):
    """refin every 4 ns from tref; a 4 GHz tank whose rising crossing lies lock_point + offset
    after refin's edge (one crossing dropped at `miss`); C1 and vtune falling 1 mV a cycle; the
    supply drawing 25 mA."""
    t = np.arange(0, tref + (cycles + 1.5) * 4e-9, 1e-12)
    refin = square(t, tref - 30e-12, 4e-9, 2e-9, 60e-12)
    phase = 2 * np.pi * F_VCO * (t - tref - lock_point - offset)
    if miss is not None:
        phase = phase - 2 * np.pi * np.clip((t - miss) / 250e-12, 0, 1)
    s = 0.45 * np.sin(phase)
    ramp = 0.5 - 1e-3 * np.clip(t - tref, 0, None) / 4e-9
    return {"time": t, "v(refin)": refin, "v(xhaglo.tankp)": s, "v(xhaglo.tankn)": -s,
            "v(xhaglo.vtune)": ramp, "v(xhaglo.xlf.xc1)": ramp, "i(vdd)": np.full_like(t, -25e-3)}


def test_check_figures_of_a_run_off_the_lock_phase():
    out = check.check_figures(check_run(3e-12), VDD, 6e-9, 20e-12, 250e-12)
    assert out["check_start_ps"] == pytest.approx(3.0, abs=0.01)
    assert out["check_end_ps"] == pytest.approx(3.0, abs=0.01)
    assert out["check_count_misses"] == 0
    assert out["check_ratio"] == pytest.approx(16.0, abs=1e-9)
    assert out["power_mw"] == pytest.approx(30.0, rel=1e-9)
    assert out["check_dxc1_mv"] == pytest.approx(-check.CHECK_CYCLES - 1, abs=0.01)
    assert out["check_dvtune_mv"] == pytest.approx(-check.CHECK_CYCLES, abs=0.01)


def test_check_figures_count_a_cycle_missed():
    out = check.check_figures(check_run(-3e-12, miss=20.1e-9), VDD, 6e-9, 20e-12, 250e-12)
    assert out["check_start_ps"] == pytest.approx(-3.0, abs=0.01)
    assert out["check_count_misses"] == 1


def test_correction_sign():
    # a lagging VCO (positive error) with f falling as vtune rises needs vtune and C1 to fall
    assert check.correction(3.0, -0.2, -0.1, -200e6) == 1
    assert check.correction(3.0, 0.2, -0.1, -200e6) == 0
    assert check.correction(3.0, -0.2, 0.1, -200e6) == 0
    assert check.correction(-3.0, 0.2, 0.1, -200e6) == 1
    assert check.correction(3.0, 0.2, 0.1, 200e6) == 1
    assert check.correction(0.0, 0.2, 0.1, -200e6) == 0
