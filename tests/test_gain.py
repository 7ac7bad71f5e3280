"""Bench gain's own measurements: the segments' K_vco from point runs, the set's VCO section, and
the loop rows picked over the segments, against loops with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests"))
import gain  # noqa: E402
from haglo import measure  # noqa: E402
from model import linear  # noqa: E402
from model.params import Params  # noqa: E402
from test_model_params import synthetic  # noqa: E402

KPD, KVCO = 2.2e-6, -150e6
CENTROID = 1.1e-9   # the synthetic pump delivers its charge evenly from 1.0 to 1.2 ns


def test_segments_give_each_pair_its_slope_and_middle():
    points = [(0.4, 4.05e9), (0.5, 4.03e9), (0.7, 4.00e9)]
    got = gain.segments(points)
    assert [s[0] for s in got] == pytest.approx([0.45, 0.6])
    assert [s[1] for s in got] == pytest.approx([4.04e9, 4.015e9])
    # f falls as vtune rises: K_vco negative, 200 and 150 MHz/V
    assert [s[2] for s in got] == pytest.approx([-200e6, -150e6])


def test_segments_refuse_points_that_do_not_rise():
    with pytest.raises(measure.MeasureError):
        gain.segments([(0.5, 4.03e9), (0.4, 4.05e9)])
    with pytest.raises(measure.MeasureError):
        gain.segments([(0.5, 4.03e9), (0.5, 4.05e9)])


def test_vco_section_holds_the_line_through_the_points():
    grid = [0.2, 0.6, 1.0]
    points = [(0.4, 4.04e9), (0.6, 4.00e9), (0.8, 3.96e9)]
    section = gain.vco_section(grid, 14, points, 0.45)
    assert np.asarray(section["f_hz"]).shape == (1, 32, 3)
    assert section["f_hz"][0][14] == pytest.approx([4.08e9, 4.00e9, 3.92e9])
    assert section["amplitude_v"] == [0.45]


def sized(fc):
    r, c1, c2 = linear.size_filter(KPD, KVCO, fc, 2.5 / 0.6, 4.0)
    return Params(synthetic(kpd=KPD, kvco=KVCO, r=r, c1=c1, c2=c2)), (r, c1, c2)


@pytest.mark.parametrize("order", [1, -1])
def test_loop_figures_pick_the_worst_segment_in_either_order(order):
    """Two segments whose K_vco differs by 2: the bandwidths follow the continuous loop at each, and
    the least and greatest are picked whichever segment comes first."""
    p, (r, c1, c2) = sized(2.5e6)
    segs = [(0.5, 4.0e9, KVCO), (0.6, 4.0e9, 2 * KVCO)][::order]
    got = gain.loop_figures(p, 27.0, 16, segs)
    bw_lo = linear.bandwidth_3db(KPD, KVCO, r, c1, c2, CENTROID)
    bw_hi = linear.bandwidth_3db(KPD, 2 * KVCO, r, c1, c2, CENTROID)
    assert got["gain_bw_min_mhz"] == pytest.approx(bw_lo / 1e6, rel=3e-3)
    assert got["gain_bw_max_mhz"] == pytest.approx(bw_hi / 1e6, rel=3e-3)
    pm = [linear.phase_margin_deg(KPD, k, r, c1, c2, CENTROID) for k in (KVCO, 2 * KVCO)]
    assert got["gain_pm_min_deg"] == pytest.approx(min(pm), abs=0.1)
    assert got["gain_kvco_min_mhz_per_v"] == pytest.approx(150.0)
    assert got["gain_kvco_max_mhz_per_v"] == pytest.approx(300.0)
    assert got["gain_kpd_ua_per_rad"] == pytest.approx(KPD * 1e6, rel=1e-3)


def test_code_nearest_from_two_codes_either_way_round():
    """A bank whose 1/f^2 rises by a fixed step a code: the code whose 1/f^2 lies nearest 4 GHz's
    comes back whichever code is given first, and a bank that does not lower f fails."""
    from parts import vco as part_vco
    f = lambda code: (3.8e9 ** -2 + (code - 20) * 1.5e-21) ** -0.5  # noqa: E731
    want = int(np.argmin([abs(f(c) ** -2 - 4.0e9 ** -2) for c in range(32)]))
    assert part_vco.code_nearest(4.0e9, 8, f(8), 24, f(24)) == want
    assert part_vco.code_nearest(4.0e9, 24, f(24), 8, f(8)) == want
    with pytest.raises(measure.MeasureError):
        part_vco.code_nearest(4.0e9, 8, f(24), 24, f(8))
