"""scripts/gain_code.py: the code read from a count difference, the count itself, and the identity code."""

import argparse
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gain_code  # noqa: E402
from model.params import load  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "params_example.json"


def test_the_code_steps_by_width_and_clamps_both_ways():
    assert gain_code.code(80.0, 80.0, 4.0, 1) == 0
    assert gain_code.code(88.5, 80.0, 4.0, 1) == 2
    assert gain_code.code(200.0, 80.0, 4.0, 1) == 3
    assert gain_code.code(60.0, 80.0, 4.0, 1) == 0
    assert gain_code.code(71.5, 80.0, 4.0, -1) == 2
    assert gain_code.code(88.5, 80.0, 4.0, -1) == 0
    with pytest.raises(ValueError):
        gain_code.code(80.0, 80.0, 0.0, 1)


class LineVco:
    """f = 4 GHz - 150 MHz/V x vtune in every band."""

    def frequency_hz(self, band, fine, vtune_v, temp_c):
        return 4e9 - 150e6 * vtune_v


def test_a_count_is_0_49_mhz_at_250_mhz():
    p = load(EXAMPLE)
    taps = p.tree["filter"]["taps_v"]
    t = float(p.temps_c[1])
    n = gain_code.count_difference(p, LineVco(), 0, t)
    span = float(taps["high"][1]) - float(taps["low"][1])
    assert n == pytest.approx(150e6 * span / (float(p.tree["f_ref_hz"]) / 512), rel=1e-9)
    assert n == pytest.approx(150e6 * span / 488281.25, rel=1e-3)


def test_a_code_of_unit_gain_leaves_the_bandwidth_as_it_is():
    p = load(EXAMPLE)
    args = argparse.Namespace(sign=1, g0=1.0, ratio=1.0, width=4.0, at=(80.0, 80.0, 80.0))
    plain, coded, counts = gain_code.judge(p, args)
    assert coded == pytest.approx(plain)
    assert all(n > 0 for by_band in counts.values() for n in by_band.values())


def test_a_missing_parameter_set_fails():
    with pytest.raises(Exception):
        gain_code.main([str(ROOT / "tests" / "cases" / "no_such_params.json")])
