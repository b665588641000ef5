# Flow bench parser tests

from pathlib import Path

import pytest

from analysis import flow_report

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


def test_failing_tool_stops_the_bench(tmp_path):
    with pytest.raises(SystemExit, match="false failed with status 1"):
        flow_report.run(["false"], tmp_path / "false.log", "a tool that fails")
