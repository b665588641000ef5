# Figure file and power report tests

from pathlib import Path

import pytest

from analysis.power_post import check_annotation, total_power
from analysis.report import read_figures

CASES = Path(__file__).parent / "cases"


def test_power_report_total_and_leakage():
    total, leakage = total_power((CASES / "sta_power.txt").read_text())
    print("total", total, "leakage", leakage)
    assert total == pytest.approx(70.7e-6)
    assert leakage == pytest.approx(62.5e-9)


def test_power_report_without_total_fails():
    with pytest.raises(ValueError, match="Total"):
        total_power("Group Internal Switching Leakage Total\n")


def test_routed_power_report_fully_annotated():
    report = (CASES / "flow_power_annotation.txt").read_text()
    check_annotation(report)
    total, leakage = total_power(report)
    assert total == pytest.approx(96.1e-6)
    assert leakage == pytest.approx(80.0e-9)


def test_unannotated_pins_or_drivers_fail():
    report = (CASES / "flow_power_annotation.txt").read_text()
    with pytest.raises(ValueError, match="12 pins without activity"):
        check_annotation(report.replace("unannotated     0", "unannotated     12"))
    with pytest.raises(ValueError, match="3 drivers without parasitics"):
        check_annotation(report.replace("Found 0 unannotated", "Found 3 unannotated"))
    with pytest.raises(ValueError, match="1 drivers with partial parasitics"):
        check_annotation(report.replace("Found 0 partially", "Found 1 partially"))


def test_missing_annotation_count_fails():
    report = (CASES / "flow_power_annotation.txt").read_text()
    with pytest.raises(ValueError, match="0 counts of pins without activity"):
        check_annotation(report.replace("unannotated     0\n", ""))
    with pytest.raises(ValueError, match="0 counts of drivers without parasitics"):
        check_annotation((CASES / "sta_power.txt").read_text())


def test_figures_read_by_name():
    figures = read_figures(CASES / "analog_figures.txt", ["vdd_uw", "pd_ref_ua"])
    assert figures["vdd_uw"] == 16.0
    assert figures["pd_ref_ua"] == 0.0005


def test_missing_figure_fails():
    with pytest.raises(SystemExit, match="pd_ua missing"):
        read_figures(CASES / "analog_figures.txt", ["pd_ua"])


def test_garbled_figure_fails():
    with pytest.raises(SystemExit, match="not a number"):
        read_figures(CASES / "analog_garbled.txt", ["vdd_uw"])


def test_absent_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        read_figures(tmp_path / "analog.txt", ["vdd_uw"])
