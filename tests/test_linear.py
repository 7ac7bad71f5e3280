"""The linear loop against loops with known answers."""

import numpy as np
import pytest

from model import linear

KPD, KVCO = 2.2e-6, 150e6


def test_plan_filter_is_recovered():
    """The design centre's first figures: crossover 2.5 MHz, zero 0.6 MHz,
    pole 10 MHz at K_pd = 2.2 uA/rad and 150 MHz/V give R about 8 kohm, C1 about 32 pF, C2 about 2 pF."""
    r, c1, c2 = linear.size_filter(KPD, KVCO, 2.5e6, 2.5 / 0.6, 4.0)
    assert r == pytest.approx(8.0e3, rel=0.05)
    assert c1 == pytest.approx(32e-12, rel=0.05)
    assert c2 == pytest.approx(2.1e-12, rel=0.05)
    assert linear.crossover(KPD, KVCO, r, c1, c2) == pytest.approx(2.5e6, rel=0.01)


def test_second_order_loop_margin_is_atan():
    """With C2 = 0 and no delay, T = K(1 + s*tau_z)/(s^2 C): the phase margin is atan(w_c*tau_z)."""
    r, c1 = 8e3, 32e-12
    fc = linear.crossover(KPD, KVCO, r, c1, 1e-18)
    expected = np.degrees(np.arctan(2 * np.pi * fc * r * c1))
    assert linear.phase_margin_deg(KPD, KVCO, r, c1, 1e-18) == pytest.approx(expected, abs=0.05)


def test_delay_costs_margin_and_sign_of_kvco_does_not_matter():
    r, c1, c2 = linear.size_filter(KPD, KVCO, 2.5e6, 2.5 / 0.6, 4.0)
    bare = linear.phase_margin_deg(KPD, KVCO, r, c1, c2)
    late = linear.phase_margin_deg(KPD, -KVCO, r, c1, c2, t_d=10e-9)
    fc = linear.crossover(KPD, KVCO, r, c1, c2, 10e-9)
    assert bare - late == pytest.approx(360 * fc * 10e-9, rel=0.05)


def test_bandwidth_is_above_crossover_and_doubles_with_gain():
    r, c1, c2 = linear.size_filter(KPD, KVCO, 2.5e6, 2.5 / 0.6, 4.0)
    bw = linear.bandwidth_3db(KPD, KVCO, r, c1, c2)
    assert 1.3 * 2.5e6 < bw < 1.8 * 2.5e6          # about 1.55x the crossover here (plan)
    assert linear.bandwidth_3db(4 * KPD, KVCO, r, c1, c2) > 2 * bw
