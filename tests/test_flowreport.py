from pathlib import Path

import pytest

from muntin import flowreport

CASES = Path(__file__).parent / "cases" / "flow"
SLOW = (CASES / "timing_slow.rpt").read_text()


def test_known_corner_report():
    report = flowreport.corner_report(SLOW)
    assert report["slack"] == {
        ("setup", "ref_clk"): -2.18,
        ("setup", "fdiv"): -5.954,
        ("hold", "ref_clk"): 0.598,
        ("hold", "fdiv"): 0.311,
    }
    assert report["design"]["cells"] == 6120
    assert report["design"]["utilisation_pct"] == 40.29
    assert report["design"]["antenna_violations"] == 0
    assert report["periods"] == {"ref_clk_period_ns": 10.0, "fdiv_period_ns": 8.26}


@pytest.mark.parametrize("text", [
    "",
    SLOW[:len(SLOW) // 2],
    SLOW.replace("-5.954 (VIOLATED)", "-5.9x4 (VIOLATED)"),
    SLOW.replace("-5.954 (VIOLATED)", "-5.954 (MET)"),
    SLOW.replace("worst_slack_ns = -5.954", "worst_slack_ns = -7.100"),
    SLOW.replace("section hold fdiv\nmin_delay/hold group fdiv", "section hold fdiv\nNo paths found."),
    SLOW.replace("section hold fdiv", "section hold fdiv\nWarning: no parasitics"),
    SLOW.replace("antenna_violations = 0\n", ""),
    SLOW + "section setup fdiv\n",
    SLOW.replace("fdiv_period_ns = 8.260000\n", ""),
    SLOW.replace("fdiv_period_ns = 8.260000", "fdiv_period_ns = 8.2x0000"),
    SLOW.replace("fdiv_period_ns = 8.260000", "fdiv_period_ns = 0.000000"),
    SLOW.replace("fdiv_period_ns = 8.260000", "fdiv_period_ns = 8.260000\nfdiv_period_ns = 7.400000"),
    SLOW.replace("section clocks\n", "section clocks fdiv\n"),
    SLOW.replace("section clocks\n", ""),
    SLOW + "section clocks\n",
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(flowreport.FlowReportError):
        flowreport.corner_report(text)


def test_figures_over_both_corners():
    slow = flowreport.corner_report(SLOW)
    fast = flowreport.corner_report(SLOW.replace("-5.954", "1.780").replace("-5.853 (VIOLATED)", "1.900 (MET)")
                                    .replace("-2.180 (VIOLATED)", "2.500 (MET)")
                                    .replace("-0.095 (VIOLATED)", "3.000 (MET)")
                                    .replace("0.311", "0.150").replace("1.780 (VIOLATED)", "1.780 (MET)"))
    values = flowreport.figures({"slow": slow, "fast": fast}, violations=2)
    assert values["setup_slack_ns"] == -5.954
    assert values["hold_slack_ns"] == 0.15
    assert values["route_violations"] == 2
    assert values["setup_slack_fast_fdiv_ns"] == 1.78
    assert values["setup_slack_slow_ref_clk_ns"] == -2.18
    assert values["fdiv_period_ns"] == 8.26


@pytest.mark.parametrize("other", ["7.400000", "16.520000"])
def test_corners_timed_at_different_periods_fail(other):
    slow = flowreport.corner_report(SLOW)
    fast = flowreport.corner_report(SLOW.replace("fdiv_period_ns = 8.260000", f"fdiv_period_ns = {other}"))
    assert fast["periods"]["fdiv_period_ns"] == float(other)
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        with pytest.raises(flowreport.FlowReportError):
            flowreport.figures(corners, violations=0)
    fast = flowreport.corner_report(SLOW.replace("ref_clk_period_ns = 10.000000", "ref_clk_period_ns = 5.000000"))
    with pytest.raises(flowreport.FlowReportError):
        flowreport.figures({"slow": slow, "fast": fast}, violations=0)


def test_known_drc_report(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 2416.\n[INFO DRT-0199]   Number of violations = 2.\n")
    assert flowreport.drc_violations(CASES / "route_drc.rpt", log) == 2
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flowreport.FlowReportError):
        flowreport.drc_violations(CASES / "route_drc.rpt", log)


def test_missing_route_reports_fail(tmp_path):
    log = tmp_path / "5_2_route.log"
    with pytest.raises(flowreport.FlowReportError):
        flowreport.drc_violations(tmp_path / "5_route_drc.rpt", log)
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flowreport.FlowReportError):
        flowreport.drc_violations(tmp_path / "5_route_drc.rpt", log)
    log.write_text("detailed routing stopped\n")
    (tmp_path / "5_route_drc.rpt").write_text("")
    with pytest.raises(flowreport.FlowReportError):
        flowreport.drc_violations(tmp_path / "5_route_drc.rpt", log)


def test_stage_cpu(tmp_path):
    line = "Elapsed time: 0:10.16[h:]min:sec. CPU time: user {} sys {} (97%). Peak memory: 109248KB.\n"
    for name, user in [("1_2_yosys", 54.0), ("2_1_floorplan", 6.0), ("3_3_place_gp", 24.0), ("4_1_cts", 30.0),
                       ("5_1_grt", 60.0), ("5_2_route", 1100.0), ("5_3_fillcell", 3.0), ("6_report", 40.0)]:
        (tmp_path / f"{name}.log").write_text(line.format(user, 6.0))
    minutes = flowreport.stage_cpu(tmp_path)
    assert minutes["synth"] == pytest.approx(1.0)
    assert minutes["detailed_route"] == pytest.approx(18.43, abs=0.01)
    (tmp_path / "4_1_cts.log").write_text("cts crashed\n")
    with pytest.raises(flowreport.FlowReportError):
        flowreport.stage_cpu(tmp_path)
    with pytest.raises(flowreport.FlowReportError):
        flowreport.stage_cpu(tmp_path / "missing")
