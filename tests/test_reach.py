"""scripts/reach.py: the references that lock at 16x, on the example parameter set."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import reach  # noqa: E402
from model.params import load  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "params_example.json"


def test_the_range_locks_and_a_narrow_window_shrinks_the_reach():
    p = load(EXAMPLE)
    temps = reach.temperatures(p)
    low, high = reach.reach(p, (0, 31), temps, step=1e6)
    assert low <= 243.75e6 and high >= 256.25e6
    lo, hi = reach.window_at_test(p)
    n_low, n_high = reach.reach(p, (lo, hi), temps, step=1e6)
    assert low <= n_low and n_high <= high


def test_a_window_that_holds_no_band_fails():
    p = load(EXAMPLE)
    with pytest.raises(SystemExit):
        reach.reach(p, (31, 31), [27.0], step=5e6)
