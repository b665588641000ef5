# Flow bench and controller power tests

from pathlib import Path

import pytest

from analysis import flow_report, power_post

CASES = Path(__file__).parent / "cases"


def test_drc_violations_counted():
    assert flow_report.count_drc((CASES / "flow_drc_three.rpt").read_text()) == 3
    assert flow_report.count_drc("") == 0


def test_truncated_drc_report_fails():
    with pytest.raises(SystemExit, match="not understood"):
        flow_report.count_drc((CASES / "flow_drc_garbled.rpt").read_text())


def test_drc_violation_without_box_fails():
    text = "violation type: Short\n\tsrcs: net:a net:b\nviolation type: Short\n" \
           "\tbbox = (1.0, 2.0) - (1.5, 2.5) on Layer Metal2\n"
    with pytest.raises(SystemExit, match="2 violations but 1 boxes"):
        flow_report.count_drc(text)


def test_route_metrics_read():
    drc, antenna = flow_report.route_metrics((CASES / "flow_route_metrics.json").read_text())
    assert (drc, antenna) == (3, 1)


def test_missing_antenna_metric_fails():
    with pytest.raises(SystemExit, match="violating__nets is missing"):
        flow_report.route_metrics((CASES / "flow_route_metrics_missing.json").read_text())


def test_garbled_metrics_fail():
    with pytest.raises(SystemExit, match="not JSON"):
        flow_report.route_metrics('{"detailedroute__route__drc_errors": 0,')
    for value in ("1.5", "-1", "true", '"0"'):
        text = f'{{"detailedroute__route__drc_errors": {value}, ' \
               f'"detailedroute__antenna__violating__nets": 0}}'
        with pytest.raises(SystemExit, match="drc_errors is missing or not a count"):
            flow_report.route_metrics(text)


def test_slacks_read():
    figures = flow_report.read_slacks((CASES / "flow_sta_slow.txt").read_text())
    assert figures["setup"] == 3.4163
    assert figures["hold"] == 0.521
    assert figures["unannotated"] == 0


def test_garbled_slack_fails():
    with pytest.raises(SystemExit, match="setup figure is not a number"):
        flow_report.read_slacks((CASES / "flow_sta_garbled.txt").read_text())


def test_missing_or_untimed_slack_fails():
    text = (CASES / "flow_sta_fast.txt").read_text()
    with pytest.raises(SystemExit, match="0 lines for the hold figure"):
        flow_report.read_slacks(text.replace("worst slack min 0.2881\n", ""))
    with pytest.raises(SystemExit, match="no path was timed"):
        flow_report.read_slacks(text.replace("max 8.1250", "max INF"))
    with pytest.raises(SystemExit, match="2 lines for the setup figure"):
        flow_report.read_slacks(text + "worst slack max 1.0\n")


def test_tool_error_fails():
    text = (CASES / "flow_sta_fast.txt").read_text()
    with pytest.raises(SystemExit, match="OpenSTA stopped"):
        flow_report.read_slacks("Error: timing.tcl, 9 cannot open 'x.spef'.\n" + text)


def test_worst_corner_in_both_orders():
    slow = flow_report.read_slacks((CASES / "flow_sta_slow.txt").read_text())
    fast = flow_report.read_slacks((CASES / "flow_sta_fast.txt").read_text())
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow_report.worst_over_corners(corners) == {"setup": 3.4163, "hold": 0.2881}


def test_negative_slack_is_the_worst():
    for pair in ((-1.5, 0.5), (0.5, -1.5)):
        corners = {name: {"setup": value, "hold": -value} for name, value in zip(("slow", "fast"), pair)}
        assert flow_report.worst_over_corners(corners) == {"setup": -1.5, "hold": -0.5}


def test_no_corner_fails():
    with pytest.raises(SystemExit, match="no corner"):
        flow_report.worst_over_corners({})


def test_worst_design_in_both_orders():
    slow = flow_report.read_slacks((CASES / "flow_sta_slow.txt").read_text())
    fast = flow_report.read_slacks((CASES / "flow_sta_fast.txt").read_text())
    single = {"slow": slow, "fast": fast}
    dual = {"slow": {"setup": 2.75, "hold": 0.4}, "fast": {"setup": 9.0, "hold": 0.125}}
    for designs in ({"single": single, "dual": dual}, {"dual": dual, "single": single}):
        assert flow_report.worst_over_designs(designs) == {"setup": 2.75, "hold": 0.125}
    dual = {"slow": {"setup": 5.0, "hold": 0.6}, "fast": {"setup": 9.0, "hold": 0.3}}
    for designs in ({"single": single, "dual": dual}, {"dual": dual, "single": single}):
        assert flow_report.worst_over_designs(designs) == {"setup": 3.4163, "hold": 0.2881}


def test_no_design_or_untimed_design_fails():
    with pytest.raises(SystemExit, match="no design"):
        flow_report.worst_over_designs({})
    with pytest.raises(SystemExit, match="no corner"):
        flow_report.worst_over_designs({"single": {"slow": {"setup": 1.0, "hold": 0.1}}, "dual": {}})


def test_violations_of_one_design():
    counts = flow_report.count_violations(CASES / "flow_drc_three.rpt", CASES / "flow_route_metrics.json")
    assert counts == (3, 1)


def test_report_and_metrics_that_disagree_fail():
    with pytest.raises(SystemExit, match="gives 3 DRC violations, route metrics 0"):
        flow_report.count_violations(CASES / "flow_drc_three.rpt", CASES / "flow_route_metrics_clean.json")


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        flow_report.count_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route_metrics.json")
    with pytest.raises(SystemExit, match="cannot read"):
        flow_report.count_violations(CASES / "flow_drc_three.rpt", tmp_path / "5_2_route.json")


def test_violations_summed_over_designs():
    for violations in ({"single": (3, 1), "dual": (0, 2)}, {"dual": (0, 2), "single": (3, 1)}):
        assert flow_report.total_violations(violations) == (3, 3)
    with pytest.raises(SystemExit, match="no design"):
        flow_report.total_violations({})


def test_untimed_design_without_flow_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(SystemExit, match="FLOW_HOME"):
        flow_report.time_corners("timesar_dual_ctrl", tmp_path, tmp_path, "dual")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(SystemExit, match="is missing"):
        flow_report.time_corners("timesar_dual_ctrl", tmp_path, tmp_path, "dual")


def test_unknown_controller_fails():
    with pytest.raises(SystemExit, match="no routed controller named 'triple'"):
        power_post.controller_power("build/activity/active.vcd", design="triple")


def test_controller_power_without_activity_fails(tmp_path):
    for design in ("single", "dual"):
        with pytest.raises(SystemExit, match="is missing"):
            power_post.controller_power(str(tmp_path / "powerdown.vcd"), design)


def test_failing_tool_stops_the_bench(tmp_path):
    with pytest.raises(SystemExit, match="false failed with status 1"):
        flow_report.run(["false"], tmp_path / "false.log", "a tool that fails")
