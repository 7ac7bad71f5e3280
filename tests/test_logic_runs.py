"""bench/logic_runs.py: the ramp's shares merged back into plan order."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import logic_runs  # noqa: E402


def fake_shares(monkeypatch, plan_total, drop=None):
    def run(test, params_path, folder, extra_env=None):
        k, n = (int(x) for x in extra_env["LOGIC_SHARE"].split("/"))
        mine = [i for i in range(plan_total) if i % n == k and i != drop]
        return {"run": "ramp", "rows": [{"index": i} for i in reversed(mine)], "planned": len(mine),
                "plan_total": plan_total}
    monkeypatch.setattr(logic_runs, "_run", run)


def test_the_shares_come_back_in_plan_order(monkeypatch, tmp_path):
    fake_shares(monkeypatch, 9)
    rows, planned = logic_runs._ramp_rows(tmp_path / "params.json", tmp_path)
    assert planned == 9
    assert [r["index"] for r in rows] == list(range(9))


def test_a_run_left_out_fails(monkeypatch, tmp_path):
    fake_shares(monkeypatch, 9, drop=4)
    with pytest.raises(RuntimeError):
        logic_runs._ramp_rows(tmp_path / "params.json", tmp_path)
