"""The /8's release retimed on refd: the pfd pairs the releasing refd edge with the first divided
edge when its ref-path delay outlasts the retimer, and leaves DN high every cycle when it does not
(the old arrangement); on the measured figures of each corner no pulse reaches the dead zone."""

import math

import pytest

from model.loop import Controls, Loop
from model.params import Params
from test_model_params import synthetic

LOCK = Controls(cb=16, fb=7)
T_VCO = 0.25e-9

# bench blocks' helper part (bench/blocks_helper_chain.sp, bench/blocks_helper_fll.sp) at -40, 27
# and 125 C: python3 bench/blocks.py --corner C --out build/s2_retime/helper_C --parts helper;
# sample_delay_s from the detector part of bench blocks at the same corner
# key: slow at -40, 27 and 125 C; fast at the same (ps)
MEASURED_PS = {
    "dividers.refd_delay_s": ((153.1, 156.6, 163.3), (91.57, 94.58, 101.7)),
    "dividers.div8_rstn_s": ((244.9, 246.8, 245.5), (126.4, 128.5, 132.7)),
    "dividers.div8_release_s": ((854.5, 825.3, 1067.0), (386.2, 377.4, 374.6)),
    "dividers.div8_first_s": ((359.3, 353.8, 361.3), (187.4, 193.1, 203.0)),
    "dividers.pfd_ref_delay_s": ((865.0, 959.2, 1090.0), (555.5, 625.5, 734.2)),
    "dividers.fdiv_delay_s": ((626.0, 602.5, 592.1), (356.7, 346.3, 348.9)),
    "dividers.sample_delay_s": ((189.6, 192.5, 198.2), (110.6, 114.0, 121.2)),
    "fll.dz_s": ((2480.0, 2404.0, 2323.0), (1541.0, 1543.0, 1524.0)),
    "fll.t_reset_s": ((568.3, 575.1, 584.1), (301.2, 308.8, 325.1)),
    "fll.act_min_s": ((2969.0, 2873.0, 2785.0), (1703.0, 1712.0, 1731.0)),
}
CORNERS = ("slow", "fast")


def measured(corner):
    """The synthetic set with one corner's measured delays."""
    tree = synthetic()
    for path, values in MEASURED_PS.items():
        section, key = path.split(".")
        tree[section][key] = [x * 1e-12 for x in values[CORNERS.index(corner)]]
    return tree


def released(p, temp_c=27.0, seed=3, after=64):
    """Lock, hold the /8 and the pfd for 8 edges, release, and run `after` edges with act_clr low:
    the widest pfd pulse from the release on, and act."""
    loop = Loop(p, temp_c=temp_c, band=16, fine=7, vtune_v=0.6, seed=seed, div_offset=0)
    loop.step(64, LOCK)
    loop.step(8, Controls(cb=16, fb=7, div_rstn=0, act_clr=1))
    loop.pfd_widest_s = 0.0
    loop.step(1, Controls(cb=16, fb=7, act_clr=1))
    out = loop.step(after, LOCK)
    return loop.pfd_widest_s, bool(out.act)


def test_release_pairs_the_releasing_edge_with_the_first_divided_edge():
    """Synthetic set: refd 0.95 ns after the sampling edge, rstn at 1.1 ns, the pfd's flip-flop at
    1.8 ns, the release window 1.6 .. 2.1 ns; in lock the divided edges sit on crossings at
    1.8 and 2.05 ns (one a /2 parity): the edges meet (t_reset wide) or UP leads by 0.25 ns
    (0.25 + t_reset wide), and nothing is ever wider."""
    p = Params(synthetic())
    seen = set()
    for seed in range(8):
        widest, act = released(p, seed=seed)
        assert not act
        assert widest == pytest.approx(0.15e-9, abs=1e-12) or widest == pytest.approx(0.4e-9, abs=1e-12)
        seen.add(round(widest * 1e12))
    assert seen == {150, 400}


def test_a_ref_path_delay_shorter_than_the_retimer_leaves_dn_high_every_cycle():
    """The old arrangement: the releasing refd edge reaches the pfd (0.1 ns after refd) before
    rstn rises (0.15 ns), so the pfd misses it; the first divided edge (1.8 or 2.05 ns) raises
    DN, which the next refd (5.05 ns) ends 3.25 or 3.0 ns later, every cycle, so act comes back
    after every clear."""
    p = Params(synthetic(pfd_ref_delay=0.1e-9))
    for seed in range(4):
        widest, act = released(p, seed=seed)
        assert act
        assert widest == pytest.approx(3.4e-9, abs=1e-12) or widest == pytest.approx(3.15e-9, abs=1e-12)


@pytest.mark.parametrize("corner", CORNERS)
def test_release_on_measured_figures_stays_inside_the_dead_zone(corner):
    """Each corner's measured delays at -40, 27 and 125 C, both /2 parities: no pulse reaches the
    dead zone, act stays clear, and t_reset + the re-phase residue + T_vco/2 + 100 ps of skew
    drift stays within 0.7 DZ."""
    tree = measured(corner)
    p = Params(tree)
    for i, temp in enumerate((-40.0, 27.0, 125.0)):
        dz = tree["fll"]["dz_s"][i]
        for seed in range(6):
            widest, act = released(p, temp_c=temp, seed=seed)
            assert not act
            assert math.isfinite(widest) and 0.0 < widest < dz
            assert widest + T_VCO / 2 + 100e-12 <= 0.7 * dz
