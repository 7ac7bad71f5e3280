"""haglo/flow_reports.py: the logic flow's reports read into figures (bench flow)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from haglo import flow_reports as fr  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_a_corner_report_gives_its_slack():
    f = fr.corner_report(case("figures_slow.txt"))
    assert f["corner"] == "slow"
    assert f["setup_slack_ns"] == pytest.approx(2.4817)
    assert f["hold_slack_ns"] == pytest.approx(0.1032)
    assert f["gate_setup_slack_ns"] == pytest.approx(5.8052)
    assert f["gate_hold_slack_ns"] == pytest.approx(0.7627)
    t = fr.corner_report(case("figures_typ.txt"), typical=True)
    assert (t["cells"], t["core_area_um2"], t["antenna_violations"]) == (1790, 26432.6, 0)


def test_a_corner_report_with_a_line_missing_or_garbled_fails():
    with pytest.raises(fr.ReportError):
        fr.corner_report(case("figures_slow.txt"), typical=True)   # no cells, area, antennas
    with pytest.raises(fr.ReportError):
        fr.corner_report(case("figures_garbled.txt"))              # -nan
    with pytest.raises(fr.ReportError):
        fr.corner_report("")
    with pytest.raises(fr.ReportError):
        fr.corner_report(case("figures_slow.txt") + "hold_slack_ns 0.5\n")


def test_a_corner_report_without_the_clock_gate_s_checks_fails():
    text = case("figures_slow.txt")
    for key in ("gate_setup_slack_ns", "gate_hold_slack_ns"):
        cut = "".join(line for line in text.splitlines(True) if not line.startswith(key))
        with pytest.raises(fr.ReportError):
            fr.corner_report(cut)


def test_no_constrained_path_is_no_slack():
    with pytest.raises(fr.ReportError):
        fr.corner_report(case("figures_no_path.txt"))


def test_the_derate_is_the_smaller_side_in_either_order():
    assert fr.derate_pct([1.05, 1.0499999], [0.95, 0.9500001]) == pytest.approx(5.0)
    assert fr.derate_pct([1.05], [0.97]) == pytest.approx(3.0)
    assert fr.derate_pct([1.03], [0.95]) == pytest.approx(3.0)
    assert fr.derate_pct([1.05, 1.02], [0.95]) == pytest.approx(2.0)
    assert fr.derate_pct([1.02, 1.05], [0.95]) == pytest.approx(2.0)
    with pytest.raises(fr.ReportError):
        fr.derate_pct([], [0.95])


def test_check_setup_must_be_clean():
    fr.check_setup(case("check_setup_clean.txt"))
    with pytest.raises(fr.ReportError):
        fr.check_setup(case("check_setup_unconstrained.txt"))


def test_route_violations_of_the_last_run():
    assert fr.route_violations(case("route_clean.log"), "") == 0
    assert fr.route_violations(case("route_rerun.log"), case("route_drc_two.rpt")) == 2


def test_route_violations_that_disagree_or_did_not_finish_fail():
    with pytest.raises(fr.ReportError):
        fr.route_violations(case("route_clean.log"), case("route_drc_two.rpt"))
    with pytest.raises(fr.ReportError):
        fr.route_violations(case("route_rerun.log"), "")
    with pytest.raises(fr.ReportError):
        fr.route_violations(case("route_unfinished.log"), "")
    with pytest.raises(fr.ReportError):
        fr.route_violations("", "")


def test_total_power():
    assert fr.total_power_mw(case("power_typ.txt")) == pytest.approx(1.94)
    with pytest.raises(fr.ReportError):
        fr.total_power_mw(case("power_garbled.txt"))
    with pytest.raises(fr.ReportError):
        fr.total_power_mw("")


def test_standby_power():
    assert fr.standby_power_mw(case("standby_power_typ.txt")) == pytest.approx(0.321)
    with pytest.raises(fr.ReportError):
        fr.standby_power_mw(case("power_typ.txt"))             # the gate's enable not held off
    with pytest.raises(fr.ReportError):
        fr.standby_power_mw(case("standby_power_toggling.txt"))
    with pytest.raises(fr.ReportError):
        fr.standby_power_mw(case("standby_power_typ.txt").split("Group")[0])   # no Total row
    with pytest.raises(fr.ReportError):
        fr.standby_power_mw(case("standby_power_garbled.txt"))
    with pytest.raises(fr.ReportError):
        fr.standby_power_mw("")


def test_the_script_fails_on_a_work_folder_with_no_reports(tmp_path):
    import subprocess
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), "--figures-only",
                           "--work", str(tmp_path / "empty"), "--out", str(tmp_path / "out")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert " = " not in done.stdout
