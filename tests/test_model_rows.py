"""The model's loop rows against loops with known answers: the sampled loop tends to the
continuous loop of model/linear.py when its bandwidth is small against the reference; a factor of
2 in a gain or a wrong sign shows; the worst is picked in either order."""

import math

import numpy as np
import pytest

from model import linear, rows
from model.params import Params
from test_model_params import EXAMPLE, synthetic

KPD, KVCO = 2.2e-6, -150e6
CENTROID = 1.1e-9   # the synthetic pump delivers its charge evenly from 1.0 to 1.2 ns


def sized(fc, kpd=KPD, kvco=KVCO, **more):
    r, c1, c2 = linear.size_filter(KPD, KVCO, fc, 2.5 / 0.6, 4.0)
    return Params(synthetic(kpd=kpd, kvco=kvco, r=r, c1=c1, c2=c2, **more)), (r, c1, c2)


def at_4ghz(p, gear=0, kvco=KVCO):
    return rows.LinearLoop(p, rows.LockPoint(27.0, 16, 0.6, 4.0e9, kvco), gear)


@pytest.mark.parametrize("fc, bw_tol, pm_tol", [(0.25e6, 2e-4, 0.01), (2.5e6, 2e-3, 0.05)])
def test_sampled_loop_tends_to_the_continuous_loop(fc, bw_tol, pm_tol):
    """At a bandwidth of 1/1000 of the reference the z-domain loop and the s-domain loop with the
    pump's centroid as delay agree to 0.02 %; at the design's 1/100, to 0.2 % and 0.05 deg."""
    p, (r, c1, c2) = sized(fc)
    loop = at_4ghz(p)
    assert loop.kpd_a_per_rad == pytest.approx(KPD, rel=1e-4, abs=0)
    bw = linear.bandwidth_3db(KPD, KVCO, r, c1, c2, CENTROID)
    assert loop.bandwidth_hz() == pytest.approx(bw, rel=bw_tol)
    assert loop.phase_margin_deg() == pytest.approx(
        linear.phase_margin_deg(KPD, KVCO, r, c1, c2, CENTROID), abs=pm_tol)
    assert loop.stable()


def test_double_gain_is_seen():
    p, (r, c1, c2) = sized(2.5e6, kpd=2 * KPD)
    loop = at_4ghz(p)
    bw = linear.bandwidth_3db(2 * KPD, KVCO, r, c1, c2, CENTROID)
    assert loop.bandwidth_hz() == pytest.approx(bw, rel=2e-3)
    assert loop.bandwidth_hz() > 1.6 * linear.bandwidth_3db(KPD, KVCO, r, c1, c2, CENTROID)


def test_wrong_sign_of_vco_gain_is_unstable():
    """f rising with vtune, with the pump's sense unchanged, is positive feedback."""
    p, _ = sized(2.5e6, kvco=-KVCO)
    loop = at_4ghz(p, kvco=-KVCO)
    assert not loop.stable()
    assert at_4ghz(sized(2.5e6)[0]).stable()


def test_rows_of_a_wrong_sign_loop_show_no_margin():
    result = rows.figures(rows.rows(Params(synthetic(kvco=-KVCO))))
    assert result["unstable_points"] == result["lock_points"] > 0
    assert result["pm_min_deg"] <= 0 and result["pm_geared_min_deg"] <= 0


def test_gear_keeps_the_margin_and_triples_the_bandwidth():
    """Gear: current x9 and R/3 move zero, crossover and pole x3 together, so
    only the pump's delay, at three times the crossover, costs margin."""
    p, (r, c1, c2) = sized(0.25e6, gear_gain=9.0)
    plain, geared = at_4ghz(p), at_4ghz(p, gear=1)
    assert geared.phase_margin_deg() == pytest.approx(
        linear.phase_margin_deg(9 * KPD, KVCO, r / 3, c1, c2, CENTROID), abs=0.01)
    assert geared.phase_margin_deg() == pytest.approx(plain.phase_margin_deg(), abs=0.5)
    assert geared.bandwidth_hz() == pytest.approx(3 * plain.bandwidth_hz(), rel=0.01)


def test_state_space_is_the_same_loop():
    p, _ = sized(2.5e6, pulse=(1e-9, 9e-9))      # a response over three periods: two pending charges
    loop = at_4ghz(p)
    a, b, c = loop.state_space()
    assert a.shape == (5, 5)
    for f in (1e5, 1e6, 4e6, 2e7):
        z = np.exp(2j * math.pi * f * loop.period_s)
        h = c @ np.linalg.solve(z * np.eye(a.shape[0]) - a, b)
        assert h == pytest.approx(loop.closed_loop(f), rel=1e-6)


def test_bands_in_use_and_worst_in_both_orders():
    """Bands 11 to 21 reach 3.9..4.1 GHz inside 0.25..0.95 V at every fine code 0..15 (the unit's
    step goes as f^3, so the gain moves by under 1 % with the code); the lowest gain sets bw_min
    wherever it lies in temperature."""
    tree = synthetic()
    points = rows.lock_points(Params(tree))
    assert sorted({pt.band for pt in points}) == list(range(11, 22))
    assert sorted({pt.fine for pt in points}) == list(range(16))
    assert all(pt.kvco_hz_per_v == pytest.approx(KVCO, rel=0.01) for pt in points)
    for weak in (0, 2):
        tree = synthetic()
        tree["sspd"]["i_mean_a"][weak] = [list(0.5 * np.array(g)) for g in tree["sspd"]["i_mean_a"][weak]]
        result = rows.rows(Params(tree))
        assert result["at_bw_min"][0].temp_c == tree["temps_c"][weak]
        assert result["at_bw_max"][0].temp_c != tree["temps_c"][weak]
        assert result["bw_max_mhz"] > 1.6 * result["bw_min_mhz"]


def test_rows_on_the_example(capsys):
    assert rows.main([str(EXAMPLE)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert 1.0 < float(lines["bw_min_mhz"]) <= float(lines["bw_max_mhz"]) < 10.0
    assert 30.0 < float(lines["pm_min_deg"]) < 90.0
    assert float(lines["pm_geared_min_deg"]) > 0.0
    assert int(lines["unstable_points"]) == 0


def test_lock_points_lie_inside_the_window():
    """A narrower window holds every lock point: none outside v_lo..v_hi at any temperature."""
    tree = synthetic()
    tree["window"]["v_lo_v"] = [0.48, 0.42, 0.33]
    tree["window"]["v_hi_v"] = [0.82, 0.76, 0.67]
    points = rows.lock_points(Params(tree))
    for i, temp in enumerate(tree["temps_c"]):
        inside = [pt.vtune_v for pt in points if pt.temp_c == temp]
        assert inside and min(inside) >= tree["window"]["v_lo_v"][i]
        assert max(inside) <= tree["window"]["v_hi_v"][i]
