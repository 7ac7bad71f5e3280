"""The VCO's start after en (bench/parts/start.py): a synthetic start with known frequency,
amplitude and tail current against time, and inputs that must fail."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from parts import start  # noqa: E402
from haglo import ngspice  # noqa: E402
from haglo.measure import MeasureError  # noqa: E402

T_EN = 10e-9
F0, DF, TAU_F = 4.0e9, 3.0e6, 20e-9
A0, DA, TAU_A = 0.9, 0.05, 15e-9
I0, DI, TAU_I = 7.0e-3, 0.03, 25e-9


def run(df=DF, start_after=2e-9, tstop=250e-9, step=2e-12):
    """A tank that starts start_after en at F0 + df exp(-t/TAU_F) (t after en), a differential
    peak A0 (1 + DA exp(-t/TAU_A)) and a tail current I0 (1 + DI exp(-t/TAU_I))."""
    t = np.arange(0.0, tstop, step)
    after = np.maximum(t - T_EN, 0.0)
    f = F0 + df * np.exp(-after / TAU_F)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    on = t >= T_EN + start_after
    amp = A0 * (1 + DA * np.exp(-after / TAU_A)) * on
    vd = amp * np.sin(2 * np.pi * phase)
    itail = I0 * (1 + DI * np.exp(-after / TAU_I)) * (t >= T_EN)
    return t, vd, vd / 2, itail


def window_mean(fn, g, w=start.WINDOW_S):
    x = np.linspace(g - w / 2, g + w / 2, 2001)
    return np.mean(fn(x))


def test_known_start():
    found = start.analyse(*run(), T_EN)
    grid = np.array(start.T_GRID_S)
    settled = window_mean(lambda x: DF * np.exp(-x / TAU_F), 225e-9, 40e-9)
    want_df = np.array([window_mean(lambda x: DF * np.exp(-x / TAU_F), g) for g in grid]) - settled
    assert np.allclose(found["df_hz"], want_df, atol=5e3)
    assert found["df_hz"][0] == pytest.approx(DF * np.exp(-12 / 20), rel=0.01)
    assert found["f_settled_hz"] == pytest.approx(F0, abs=5e3)
    assert found["amp_settled_v"] == pytest.approx(A0 / 2, rel=1e-3)
    assert found["amp_share"][0] == pytest.approx(1 + DA * np.exp(-12 / 15), rel=2e-3)
    assert found["itail_settled_a"] == pytest.approx(I0, rel=1e-4)
    assert found["itail_share_at_pump"] == pytest.approx(1 + DI * np.exp(-64 / 25), rel=1e-3)
    # 0.03 exp(-t / 25 ns) <= 1 % from 27.5 ns: the grid's 28 ns
    assert found["t_1pct_s"] == pytest.approx(28e-9)


def test_sign_of_the_deviation():
    up = start.analyse(*run(df=DF), T_EN)["df_hz"][0]
    down = start.analyse(*run(df=-DF), T_EN)["df_hz"][0]
    assert up > 0.5 * DF * np.exp(-0.6) and down == pytest.approx(-up, rel=0.01)


def test_a_vco_that_has_not_started_fails():
    with pytest.raises(MeasureError, match="not started"):
        start.analyse(*run(start_after=20e-9), T_EN)


def test_a_short_run_fails():
    with pytest.raises(MeasureError, match="too short"):
        start.analyse(*run(tstop=90e-9), T_EN)


def test_a_current_still_moving_at_the_end_fails():
    t, vd, tankp, itail = run()
    with pytest.raises(MeasureError, match="1 %"):
        start.analyse(t, vd, tankp, itail * (1 + 0.5 * (t > 228e-9)), T_EN)


@pytest.mark.parametrize("bad", ["nan", "short", "time"])
def test_garbled_inputs_fail(bad):
    t, vd, tankp, itail = run()
    if bad == "nan":
        vd = vd.copy()
        vd[5000] = np.nan
    elif bad == "short":
        itail = itail[:-1]
    else:
        t = t.copy()
        t[100] = t[99]
    with pytest.raises(MeasureError):
        start.analyse(t, vd, tankp, itail, T_EN)


def test_en_outside_the_run_fails():
    with pytest.raises(MeasureError):
        start.analyse(*run(), 300e-9)


def test_a_missing_run_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        start.read_run(tmp_path / "vco_start_900.raw")
