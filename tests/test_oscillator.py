"""The oscillator fit's measurement code (bench/parts/oscillator.py) on signals with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from parts import oscillator  # noqa: E402
from haglo.measure import MeasureError  # noqa: E402


def free_run(f=4.01e9, amp=0.48, vcm=0.01, vt=0.6, stop=4.5e-9, step=2e-12):
    t = np.arange(0, stop, step)
    s = amp * np.sin(2 * np.pi * f * t + 0.3)
    return {"time": t, "v(tankp)": vcm + s, "v(tankn)": vcm - s, "v(vtune)": np.full_like(t, vt)}


def test_read_free_gives_the_known_frequency_amplitude_and_levels():
    got = oscillator.read_free(free_run(), "known")
    assert got["f_hz"] == pytest.approx(4.01e9, rel=1e-6)
    assert got["amp_v"] == pytest.approx(0.48, rel=2e-3)
    assert got["vcm_v"] == pytest.approx(0.01, abs=1e-6)
    assert got["vtune_v"] == pytest.approx(0.6)


def test_read_free_fails_on_a_missing_vector_or_a_tank_that_did_not_start():
    data = free_run()
    del data["v(vtune)"]
    with pytest.raises(MeasureError):
        oscillator.read_free(data, "missing")
    dead = free_run(amp=0.0)
    with pytest.raises(MeasureError):
        oscillator.read_free(dead, "dead")
    nan = free_run()
    nan["v(tankp)"][100] = np.nan
    with pytest.raises(MeasureError):
        oscillator.read_free(nan, "garbled")


def test_tank_from_the_coil_at_4_ghz():
    rp, ct = oscillator.tank(4e9, 27.0)
    w = 2 * math.pi * 4e9
    assert rp == pytest.approx(10 * w * 1e-9 / 2)
    assert ct == pytest.approx(2 / (w * w * 1e-9))
    # hot: the coil's series R rises, Q and R_p fall
    assert oscillator.tank(4e9, 125.0)[0] == pytest.approx(rp / (1 + 3.53e-3 * 98))


def test_fit_curve_recovers_a_known_polynomial_and_kvco_of_a_line():
    v = np.linspace(0.25, 0.95, 15)
    f = 4.0e9 - 150e6 * (v - 0.6) + 40e6 * (v - 0.6) ** 2 - 90e6 * (v - 0.6) ** 3
    got = oscillator.fit_curve(v, f, 0.6)
    assert got["fa"] == pytest.approx(4.0e9, rel=1e-12)
    assert got["k1"] == pytest.approx(-150e6, rel=1e-6)
    assert got["k3"] == pytest.approx(-90e6, rel=1e-6)
    assert np.allclose(oscillator.curve(got, v, 0.6), f, rtol=1e-12)
    line = 4.0e9 - 150e6 * (v - 0.6)
    assert np.allclose(oscillator.kvco(v, line), 150e6)
    with pytest.raises(MeasureError):
        oscillator.fit_curve(v[:5], f[:5], 0.6)
    with pytest.raises(MeasureError):
        oscillator.kvco(v[::-1], line[::-1])


def test_fit_errors_picks_the_worst_in_either_order():
    v = np.linspace(0.25, 0.95, 15)
    f_tr = 4.0e9 - 150e6 * (v - 0.6)
    for where in (1, 13):
        f_va = f_tr.copy()
        f_va[where] *= 1.001
        got = oscillator.fit_errors(v, f_tr, f_va)
        assert got["f_err_pct"] == pytest.approx(0.1, rel=1e-6)
        assert got["f_err_at_v"] == pytest.approx(v[where])
        # the K_vco error of a point moved lies at its neighbours
        assert got["kvco_err_at_v"] in (pytest.approx(v[where - 1]), pytest.approx(v[where + 1]))
    bent = f_tr.copy()
    bent[7:] += np.linspace(0, 2e6, 8)
    assert oscillator.fit_errors(v, f_tr, bent)["kvco_err_pct"] > 1.0
    with pytest.raises(MeasureError):
        oscillator.fit_errors(v, f_tr, f_tr[:-1])
    with pytest.raises(MeasureError):
        oscillator.fit_errors(v, f_tr[::-1], f_tr[::-1])   # f rising with vtune


def test_h_from_kicks_recovers_a_known_sensitivity_and_fails_on_garbage():
    theta = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    h = 1e10 + 6e11 * np.cos(theta) - 2e11 * np.sin(theta)
    got = oscillator.h_from_isf(theta, h)
    assert got["h0"] == pytest.approx(1e10, rel=1e-6)
    assert got["h1c"] == pytest.approx(6e11, rel=1e-9)
    assert got["h1s"] == pytest.approx(-2e11, rel=1e-9)
    with pytest.raises(MeasureError):
        oscillator.h_from_isf(theta[:4], h[:4])
    bad = h.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        oscillator.h_from_isf(theta, bad)


def test_ideal_h_is_one_over_the_tank_charge_swing():
    got = oscillator.h_ideal(3.17e-12, 0.45)
    assert got["h1c"] == pytest.approx(1 / (3.17e-12 * 0.45))
    assert got["h0"] == 0 and got["h1s"] == 0
