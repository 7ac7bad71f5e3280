"""The noise estimates' measurement and model code on inputs with known answers, and inputs that
must fail."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from haglo.measure import MeasureError  # noqa: E402
from model import noise  # noqa: E402
from model.params import load  # noqa: E402
from parts import isf  # noqa: E402
from parts import noise as sources  # noqa: E402

F0 = 4.0e9


def kicked_wave(steps, kick_times, drift=0.0, points_a_cycle=200, t_end=40e-9):
    """vd = sin(2 pi F0 t + phi(t)): phi steps by steps[k] at kick_times[k], plus a slow drift of
    the frequency (a share of F0 over the run, quadratic phase)."""
    t = np.arange(0.0, t_end, 1.0 / F0 / points_a_cycle)
    phase = 2 * np.pi * F0 * t + np.pi * drift * F0 * t ** 2 / t_end
    for step, tk in zip(steps, kick_times):
        phase += step * (t > tk)
    return t, np.sin(phase)


def test_a_known_kick_gives_its_phase_step_and_phase():
    times = 7.03e-9 + 1.0 / F0 * (4 + 1.0 / 24) * np.arange(24)
    steps = 1e-3 * np.cos(np.arange(24) * 2 * np.pi / 24)
    t, vd = kicked_wave(steps, times, drift=2e-4)
    phi, theta, f, residual = isf.phase_shifts(t, vd, times, 1.5 / F0)
    assert np.allclose(phi, steps, atol=2e-6)
    # the phase at each kick: 0 at the rising crossing, one kick a 24th of a cycle later
    expected = np.mod(2 * np.pi * F0 * times + np.pi * 2e-4 * F0 * times ** 2 / 40e-9
                      + np.concatenate([[0], np.cumsum(steps)[:-1]]), 2 * np.pi)
    assert np.allclose(np.angle(np.exp(1j * (theta - expected))), 0.0, atol=1e-3)
    assert residual < 1e-5


def test_no_kick_gives_no_step():
    times = 7.03e-9 + 1.0 / F0 * (4 + 1.0 / 24) * np.arange(24)
    t, vd = kicked_wave(np.zeros(24), times, drift=-3e-4)
    phi, *_ = isf.phase_shifts(t, vd, times, 1.5 / F0)
    assert np.max(np.abs(phi)) < 2e-6


def test_a_kick_outside_the_run_fails():
    t, vd = kicked_wave([1e-3], [10e-9])
    with pytest.raises(MeasureError):
        isf.phase_shifts(t, vd, [45e-9], 1.5 / F0)


def test_kicks_too_close_fail():
    t, vd = kicked_wave([1e-3, 1e-3], [10e-9, 10.3e-9])
    with pytest.raises(MeasureError):
        isf.phase_shifts(t, vd, [10e-9, 10.3e-9], 1.5 / F0)


def test_isf_rms_and_dc_of_a_sine():
    theta = np.linspace(0, 2 * np.pi, 32, endpoint=False) + 0.1
    rms, dc = isf.rms_dc(theta, 0.5 * np.sin(theta) + 0.1)
    # linear between 32 points: the sine's mean square falls by about (2 pi / 32)^2 / 12 of it
    assert rms == pytest.approx(math.sqrt(0.125 * (1 - (2 * np.pi / 32) ** 2 / 6) + 0.01), rel=1e-3)
    assert dc == pytest.approx(0.1, abs=1e-3)
    coef = isf.fourier_fit(theta, 0.5 * np.sin(theta) + 0.1)
    assert coef[0] == pytest.approx(0.1) and coef[2] == pytest.approx(0.5)
    assert isf.value_at(theta, np.sin(theta), [theta[3]])[0] == pytest.approx(np.sin(theta[3]))


def test_a_gap_in_the_kicks_fails():
    theta = np.linspace(0, np.pi, 24)
    with pytest.raises(MeasureError):
        isf.fourier_fit(theta, np.sin(theta))


def test_white_source_through_a_first_order_loop_integrates_to_its_analytic_rms():
    s0, fc = 1e-12, 3e6
    f = np.logspace(4, 8, 20001)
    density = s0 / (1 + (f / fc) ** 2)
    analytic = math.sqrt(s0 * fc * (math.atan(1e8 / fc) - math.atan(1e4 / fc)))
    assert noise.integrate_rms(f, density) == pytest.approx(analytic, rel=1e-5)


@pytest.mark.parametrize("bad", [np.nan, -1.0])
def test_a_garbled_density_fails(bad):
    f = np.logspace(4, 8, 11)
    density = np.ones(11)
    density[3] = bad
    with pytest.raises(noise.NoiseError):
        noise.integrate_rms(f, density)


def test_twenty_db_a_decade_from_white_noise():
    n = {"offset_hz": [1e4, 1e6, 1e8], "vco_groups": ["tail", "coil"],
         "vco_white_rad2": [[3.0, 1.0]], "vco_flicker_rad2": [[[0, 0, 0], [0, 0, 0]]]}
    total, groups = noise.vco_density(n, 0, np.array([1e5, 1e6, 1e7]))
    assert np.allclose(np.diff(noise.pn_dbc(total)), -20.0)
    assert total[1] == pytest.approx(4.0 / (2 * math.pi * 1e6) ** 2)
    assert groups["tail"][0] == pytest.approx(3 * groups["coil"][0])


def test_flicker_adds_thirty_db_a_decade_below_its_corner():
    n = {"offset_hz": [1e4, 1e5, 1e6], "vco_groups": ["tail"],
         "vco_white_rad2": [[0.0]], "vco_flicker_rad2": [[[1e10, 1e9, 1e8]]]}
    total, _ = noise.vco_density(n, 0, np.array([1e4, 1e5, 1e6]))
    assert np.allclose(np.diff(noise.pn_dbc(total)), -30.0)


def test_worst_is_picked_in_both_orders():
    assert noise.worst([1.2, 0.7]) == 0
    assert noise.worst([0.7, 1.2]) == 1
    with pytest.raises(noise.NoiseError):
        noise.worst([])
    with pytest.raises(noise.NoiseError):
        noise.worst([0.7, float("nan")])


def test_leeson_falls_6_db_an_octave_and_rises_with_the_noise_factor():
    a = noise.leeson_dbc(1e6, 4e9, 0.45, 27.0)
    assert noise.leeson_dbc(2e6, 4e9, 0.45, 27.0) == pytest.approx(a - 20 * math.log10(2))
    assert noise.leeson_dbc(1e6, 4e9, 0.45, 27.0, noise_factor=4.0) == pytest.approx(a + 10 * math.log10(2))


def test_reference_requirement_at_its_points():
    s = noise.reference_density(np.array([1e4, 1e5, 1e7]))
    assert np.allclose(10 * np.log10(s / 2), [-140, -150, -150])


def test_a_parameter_set_without_its_noise_section_fails():
    p = load(ROOT / "tests/cases/params_example.json")
    with pytest.raises(noise.NoiseError):
        noise.section(p)


def test_device_names_and_groups():
    assert sources.device_key("onoise_n.xvco.xmtail.nsg13_lv_pmos") == "xvco.xmtail"
    assert sources.device_key("onoise_r.xcoil.r1") == "xcoil.r1"
    assert sources.device_key("onoise_rt") == "rt"
    assert sources.group_of("xvco.xmtail") == "tail"
    assert sources.group_of("xvco.xmpn") == "pair"
    assert sources.group_of("xvco.xf3.xmfp") == "varactors"
    assert sources.group_of("xcoil.rsb2") == "coil"
    assert sources.group_of("xbias.xmn1") == "bias"
    assert sources.group_of("xvco.xms4") == "bank"
    assert sources.group_of("rt") is None and sources.group_of("xlcvt") is None
    with pytest.raises(MeasureError):
        sources.group_of("xnew.xm1")
    with pytest.raises(MeasureError):
        sources.devices({"frequency": np.ones(3), "onoise_spectrum": np.ones(3)})


def test_effective_isf_of_a_device_on_the_tail():
    # one device whose weighted noise is the same at every point, its transfer's sign flipping
    # half the time: white as its mean square, no flicker's excess (its mean is zero)
    points = []
    for k in range(8):
        points.append({"carrier": {"onoise_n.xvco.xmtail.nsg13_lv_pmos": 4.0},
                       "base": {"onoise_n.xvco.xmtail.nsg13_lv_pmos": np.array([9.0, 4.0, 4.0])},
                       "g_tail": 1.0 if k < 4 else -1.0, "g_pairp": 1.0, "g_pairn": -1.0})
    white, flicker = sources.combine_vco(points, 2.0)
    assert white["tail"] == pytest.approx(1.0)
    assert np.allclose(flicker["tail"], 0.0)
    for p in points:
        p["g_tail"] = 1.0
    _, flicker = sources.combine_vco(points, 2.0)
    assert np.allclose(flicker["tail"], [(9.0 - 4.0) / 4, 0.0, 0.0])


def test_gated_noise_keeps_white_power_and_flicker_amplitude():
    offsets = np.array([1e4, 1e6, 1e8])
    density = np.array([101.0, 2.0, 1.0])
    f = np.array([1e4, 1e8])
    assert np.allclose(noise.gated(f, offsets, density, 0.25), [0.25 + 0.0625 * 100.0, 0.25])
