"""The crossings script's reading and judging: hand-written run folders with known answers
(tests/cases/crossings), a crash, a failed measure, a missing figure and a missing run."""

import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/crossings"
spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts/crossings.py")
crossings = importlib.util.module_from_spec(spec)
sys.modules["crossings"] = crossings
spec.loader.exec_module(crossings)


def by_figure(results):
    return {check.expr: (value, ok) for check, value, ok, _ in results}


def test_a_clean_run_passes_with_its_figures():
    verdict, results, notes, stamp = crossings.judge("tspc_div4", "A", CASES)
    assert verdict == "pass" and notes == []
    got = by_figure(results)
    assert got["f_out_mhz"] == (pytest.approx(62.5), True)
    assert got["duty_pct"] == (pytest.approx(50.13), True)
    assert got["vout_rst_max_v / vdd"][0] == pytest.approx(2.827e-5 / 1.14)
    assert got["i_ua"] == (pytest.approx(3.307), None)  # shown, not judged
    assert stamp["cpu_s"] == 6.5


def test_a_figure_outside_its_budget_fails_and_says_what_was_seen():
    verdict, results, notes, _ = crossings.judge("tspc_div4", "B", CASES)
    assert verdict == "FAIL"
    assert by_figure(results)["duty_pct"] == (pytest.approx(58.0), False)
    assert len(notes) == 1 and notes[0].startswith("duty_pct = 58, outside 45 .. 55")


def test_a_figure_not_printed_fails():
    verdict, _, notes, _ = crossings.judge("tspc_div4", "C", CASES)
    assert verdict == "FAIL" and notes == ["tpd_ps not printed"]


def test_a_failed_measure_fails_the_run():
    verdict, results, notes, _ = crossings.judge("tspc_div4", "D", CASES)
    assert verdict == "FAIL" and results == []
    assert "measure failed: t_o1_s" in notes[0]


def test_a_crash_or_time_out_fails_and_a_missing_run_is_not_a_pass():
    verdict, _, notes, stamp = crossings.judge("cold_start", "A", CASES)
    assert verdict == "FAIL" and "ran over 30 minutes" in notes[0] and stamp["cpu_s"] == 1800.0
    assert crossings.judge("cold_start", "B", CASES)[0] == "not run"


def test_a_limit_scales_with_the_crossings_supply_and_applies_at_its_temperature():
    # A (1.14 V, -40 C): 0.51 V is above the cold threshold 0.53 x 1.14/1.2 = 0.5035 V
    verdict, results, notes, _ = crossings.judge("bias", "A", CASES)
    vptat = [(value, ok) for check, value, ok, _ in results if check.figure == "vptat_v"]
    assert verdict == "FAIL" and vptat == [(pytest.approx(0.51), False)]
    assert "outside <= 0.5035" in notes[0]
    # B (1.14 V, 125 C): 0.67 V is above the hot threshold 0.70 x 1.14/1.2 = 0.665 V
    verdict, results, _, _ = crossings.judge("bias", "B", CASES)
    vptat = [(value, ok) for check, value, ok, _ in results if check.figure == "vptat_v"]
    assert verdict == "pass" and vptat == [(pytest.approx(0.67), True)]


@pytest.mark.parametrize("up, dn", [(5.0, 20.0), (20.0, 5.0)])
def test_the_worst_of_two_figures_is_judged_in_either_order(up, dn):
    check = crossings.Check("i_up_ua", "min(i_up_ua, i_dn_ua)", 9, None, "test")
    where = crossings.point("fll_pump", "A")
    [(_, value, ok, _)] = crossings.judge_checks([check], {"i_up_ua": up, "i_dn_ua": dn}, where)
    assert value == 5.0 and ok is False


def judged(bench, crossing, figures, *names):
    """{figure: (value, verdict)} of a bench's checks on the given figures at a crossing."""
    checks = [c for c in crossings.BENCHES[bench].checks if c.figure in names]
    assert len(checks) == len(names)
    results = crossings.judge_checks(checks, figures, crossings.point(bench, crossing))
    return {check.figure: (value, ok) for check, value, ok, _ in results}


def test_the_window_thresholds_are_printed_and_their_supply_and_slope_judged():
    # the thresholds follow process by design: printed, never judged, but both sweeps must be there
    good = {"v_lo_114_v": 0.5225, "v_lo_126_v": 0.480, "v_hi_114_v": 0.8895, "v_hi_126_v": 0.800}
    assert judged("win_comp", "A", good, "V_lo", "V_hi") == {"V_lo": (0.5225, None), "V_hi": (0.8895, None)}
    assert judged("win_comp", "D", good, "V_lo")["V_lo"] == (0.480, None)
    assert judged("win_comp", "B", {"v_lo_126_v": 0.321}, "V_lo")["V_lo"] == (None, False)
    # at most 5 mV over the supply, either threshold, either sign
    assert judged("win_comp", "C", {"v_lo_supply_mv": 2.0, "v_hi_supply_mv": -3.0},
                  "v_lo_supply_mv")["v_lo_supply_mv"] == (3.0, True)
    assert judged("win_comp", "C", {"v_lo_supply_mv": 17.85, "v_hi_supply_mv": 1.0},
                  "v_lo_supply_mv")["v_lo_supply_mv"] == (17.85, False)
    # slopes inside -1.4 .. -0.6 mV/C, the worst of the two in either order
    for lo, hi in ((-1.447, -1.18), (-1.18, -1.447)):
        got = judged("win_comp", "C", {"tc_lo_mv_per_c": lo, "tc_hi_mv_per_c": hi}, "tc_lo_mv_per_c")
        assert got["tc_lo_mv_per_c"] == (-1.447, False)
    got = judged("win_comp", "A", {"tc_lo_mv_per_c": -0.73, "tc_hi_mv_per_c": -0.68},
                 "tc_lo_mv_per_c", "tc_hi_mv_per_c")
    assert got == {"tc_lo_mv_per_c": (-0.73, True), "tc_hi_mv_per_c": (-0.68, True)}


def test_the_taps_are_judged_as_ratios_of_vref_inside_the_window():
    names = ("tap_lo_ratio", "tap_mid_ratio", "tap_hi_ratio", "tap_lo_v", "tap_hi_v")
    good = {"tap_lo_ratio": 0.600, "tap_mid_ratio": 0.792, "tap_hi_ratio": 0.950, "tap_lo_v": 0.439,
            "vlo_node_v": 0.415, "tap_hi_v": 0.698, "vhi_node_v": 0.732}
    assert all(ok for _, ok in judged("loop_filter", "A", good, *names).values())
    # a ratio 0.010 off, and the cold tap above V_hi's node
    bad = {**good, "tap_hi_ratio": 0.964, "tap_hi_v": 0.740}
    got = judged("loop_filter", "A", bad, *names)
    assert [name for name, (_, ok) in got.items() if not ok] == ["tap_hi_ratio", "tap_hi_v"]
    assert got["tap_hi_v"][0] == pytest.approx(-0.008)


def test_a_python_bench_that_exits_non_zero_fails_on_its_printed_figures(tmp_path):
    folder = tmp_path / "B" / "check"
    folder.mkdir(parents=True)
    (folder / "check.log").write_text("* the band\ncheck_ratio = 15.9995\npower_mw = 27.1\n"
                                      "check_count_misses = 2\ncorrection_sign_ok = 1\n")
    (folder / "run.json").write_text('{"bench": "check", "crossing": "B", "cpu_s": 600.0, '
                                     '"exit": 1, "error": null, "commit": "x", "changed": []}')
    verdict, results, notes, _ = crossings.judge("check", "B", tmp_path)
    assert verdict == "FAIL"
    assert by_figure(results)["check_count_misses"] == (2.0, False)
    assert by_figure(results)["correction_sign_ok"] == (1.0, True)
    assert notes[-1] == "bench/check.py exited with 1"


def test_a_bench_with_no_run_keeps_its_section_from_the_document_before(tmp_path):
    out = tmp_path / "runs"
    shutil.copytree(CASES, out)
    first = tmp_path / "first.md"
    count, _ = crossings.write_doc(first, out, "first")
    # tspc_div4 runs again at A only; the rest keep what the first document said
    again = tmp_path / "again"
    shutil.copytree(CASES / "A" / "tspc_div4", again / "A" / "tspc_div4")
    doc = tmp_path / "crossings.md"
    shutil.copy(first, doc)
    count2, cpu = crossings.write_doc(doc, again, "again", before=doc)
    text = doc.read_text()
    assert cpu == pytest.approx(6.5)
    # bias and cold_start are kept with their verdicts; tspc_div4 is judged again (now run at A only)
    assert count2 == {"pass": 2, "FAIL": 2, "not run": count["not run"] + 3}
    assert "| whole PLL | bench/cold_start.sp | **FAIL**, 1800 s | not run | not run | not run |" in text
    assert "| tspc_div4 | bench/tspc_div4.sp | pass, 6 s | not run | not run | not run |" in text
    assert crossings.KEPT + "bias, cold_start; their runs" in text
    assert "> The runs in the folder were made by:\n>\n>     hand-written case\n" in text
    # and a third document keeps them with the same account
    crossings.write_doc(doc, again, "third", before=doc)
    assert doc.read_text().split("Runs: ")[1] == text.split("Runs: ")[1]
    assert crossings.KEPT + "bias, cold_start; their runs" in doc.read_text()


def test_the_worst_point_of_a_block_replaces_its_crossings_default():
    assert crossings.point("vco", "D")[:4] == ("ff", "wcs", 1.14, 125.0)
    assert crossings.point("pfd", "D")[:4] == ("ff", "wcs", 1.26, -40.0)
    assert crossings.point("pfd", "C")[:4] == ("ss", "bcs", 1.14, 125.0)


def test_every_check_names_a_budget_and_a_valid_range():
    for name, bench in crossings.BENCHES.items():
        assert (ROOT / bench.deck).is_file(), name
        assert bench.checks, name
        for check in bench.checks:
            assert check.budget, (name, check.figure)
            if isinstance(check.low, (int, float)) and isinstance(check.high, (int, float)):
                assert check.low < check.high, (name, check.figure)


def test_the_document_says_who_wrote_it_and_counts_every_run(tmp_path):
    out = tmp_path / "runs"
    shutil.copytree(CASES, out)
    doc = tmp_path / "crossings.md"
    count, cpu = crossings.write_doc(doc, out, "python3 scripts/crossings.py --judge-only")
    text = doc.read_text()
    assert text.splitlines()[2].startswith("Generated by scripts/crossings.py")
    runs = len(crossings.BENCHES) * len(crossings.CROSSINGS)
    assert count == {"pass": 2, "FAIL": 5, "not run": runs - 7}
    assert cpu == pytest.approx(6.5 + 6.0 + 11.0 + 7.0 + 1800.0 + 2.0)
    assert "| duty_pct | 45 .. 55: duty 50 % (datasheet, Ports) | 50.13 pass | 58 **FAIL** |" in text
    assert "- B: duty_pct = 58, outside 45 .. 55" in text
