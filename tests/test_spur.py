"""Bench spur's measurement code on signals with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import j0, j1

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import spur  # noqa: E402
from haglo.measure import MeasureError  # noqa: E402

F0 = 16 * 250e6
FR = 250e6


def pm_tank(beta, k=1, offset=3e3, stop=80e-9, step=1e-12):
    """A tank phase-modulated at k f_ref with index beta, a little off 16 f_ref, on uneven steps."""
    t = np.cumsum(np.tile([0.6 * step, 1.4 * step], int(stop / step / 2)))
    phase = 2 * np.pi * (F0 + offset) * t + beta * np.sin(2 * np.pi * k * FR * t + 0.7)
    return t, 0.45 * np.sin(phase), phase - 2 * np.pi * F0 * t


def expected(beta):
    return 20 * math.log10(j1(beta) / j0(beta))


@pytest.mark.parametrize("beta,k", [(2e-3, 1), (0.02, 1), (5e-3, 3)])
def test_a_phase_modulated_tank_gives_its_sideband_from_crossings_and_from_its_phase(beta, k):
    t, vd, excess = pm_tank(beta, k)
    start, stop = t[-1] - 16 / FR, t[-1]
    edges, phase = spur.crossing_phase(t, vd, F0)
    spur_x, each = spur.spur_figures(spur.tones(edges, phase, FR, start, stop, grid=None)[0])
    assert spur_x == pytest.approx(expected(beta), abs=0.5)
    assert each[f"spur_k{k}_dbc"] == pytest.approx(spur_x)
    spur_s, _ = spur.spur_figures(spur.phase_tones(t, excess, start, stop))
    assert spur_s == pytest.approx(expected(beta), abs=0.5)


def test_the_trend_is_removed():
    t, _, excess = pm_tank(0.01)
    drift = excess + 0.3 * (t / t[-1]) ** 2 + 2.0 * t / t[-1]
    start, stop = t[-1] - 16 / FR, t[-1]
    spur_s, _ = spur.spur_figures(spur.phase_tones(t, drift, start, stop))
    assert spur_s == pytest.approx(expected(0.01), abs=0.5)


def test_fm_of_a_known_vtune_tone():
    # 1 mV at f_ref through 150 MHz/V: index 6e-4, sideband 3e-4
    assert spur.fm_dbc(150e6, 1e-3, 1) == pytest.approx(20 * math.log10(3e-4))
    assert spur.fm_dbc(150e6, 1e-3, 2) == pytest.approx(20 * math.log10(1.5e-4))
    t = np.arange(0, 80.5e-9, 1e-12)
    v = 0.6 + 2e-3 * np.sin(2 * np.pi * FR * t) + 1e-3 * np.cos(2 * np.pi * 2 * FR * t) + 1e-5 * t / 80e-9
    worst, pp, each = spur.ripple_figures(t, v, 150e6, 16e-9, 80e-9)
    assert each["ripple_k1_dbc"] == pytest.approx(20 * math.log10(150e6 * 2e-3 / (2 * FR)), abs=0.01)
    assert each["ripple_k2_dbc"] == pytest.approx(20 * math.log10(150e6 * 1e-3 / (4 * FR)), abs=0.01)
    assert worst == pytest.approx(each["ripple_k1_dbc"])
    assert pp == pytest.approx(4.5e-3, rel=1e-3)   # 2 sin x + cos 2x: 1.5 to -3


def test_worst_picks_the_largest_in_either_order():
    assert spur.worst({"a": -50.0, "b": -44.0}) == ("b", -44.0)
    assert spur.worst({"b": -44.0, "a": -50.0}) == ("b", -44.0)
    with pytest.raises(MeasureError):
        spur.worst({})
    with pytest.raises(MeasureError):
        spur.worst({"a": float("nan"), "b": -40.0})
    low, _ = spur.spur_figures([1e-3, 4e-3])
    high, _ = spur.spur_figures([4e-3, 1e-3])
    assert low == pytest.approx(high) == pytest.approx(expected(4e-3))


def test_garbled_or_short_input_fails():
    t, vd, excess = pm_tank(0.01)
    with pytest.raises(MeasureError):
        spur.tones(t, excess, FR, t[0] - 1e-9, t[-1])        # window outside the run
    with pytest.raises(MeasureError):
        spur.tones(t, excess, FR, t[-1] - 1e-9, t[-1])       # under two cycles
    bad = excess.copy()
    bad[10] = np.inf
    with pytest.raises(MeasureError):
        spur.tones(t, bad, FR, 16e-9, t[-1])
    with pytest.raises(MeasureError):
        spur.crossing_phase(t, np.zeros_like(t), F0)          # no tank
    with pytest.raises(MeasureError):
        spur.pm_dbc(0.0)
    with pytest.raises(MeasureError):
        spur.fm_dbc(150e6, float("nan"), 1)


def test_lock_voltage_of_a_known_curve():
    params = {"va": 0.6, "fa": 4.01e9, "k1": -150e6}
    got = spur.lock_voltage(params, 4.0e9, [0.25, 0.95])
    assert got == pytest.approx(0.6 + 0.01e9 / 150e6, abs=1e-9)
    with pytest.raises(MeasureError):
        spur.lock_voltage(params, 4.2e9, [0.25, 0.95])
    assert spur.at_voltage([0.3, 0.5], [1.0, 3.0], 0.4) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        spur.at_voltage([0.3, 0.5], [1.0, 3.0], 0.6)
