# Controller bench parser and run tests

from pathlib import Path

import pytest

from analysis import ctrl_bench

CASES = Path(__file__).parent / "cases"


def test_counts_read_from_the_log():
    figures = ctrl_bench.read_figures((CASES / "ctrl_log.txt").read_text(), 1)
    assert figures == {"mismatches": 3, "conversions": 1208, "unknown_outputs": 12}


def test_counts_read_from_the_dual_log():
    figures = ctrl_bench.read_figures((CASES / "ctrl_log_dual.txt").read_text(), 2)
    assert figures == {"mismatches": 5, "conversions": 2416, "unknown_outputs": 4}


def test_other_channel_count_fails():
    with pytest.raises(SystemExit, match="ran with channels = 1, not 2"):
        ctrl_bench.read_figures((CASES / "ctrl_log.txt").read_text(), 2)
    with pytest.raises(SystemExit, match="ran with channels = 2, not 1"):
        ctrl_bench.read_figures((CASES / "ctrl_log_dual.txt").read_text(), 1)


def test_missing_count_fails():
    with pytest.raises(SystemExit, match="unknown_outputs missing"):
        ctrl_bench.read_figures((CASES / "ctrl_log_missing.txt").read_text(), 1)


def test_missing_channel_count_fails():
    text = "mismatches = 0\nconversions = 1000\nunknown_outputs = 0\n"
    with pytest.raises(SystemExit, match="channels missing"):
        ctrl_bench.read_figures(text, 1)


def test_garbled_count_fails():
    with pytest.raises(SystemExit, match="conversions is not a count"):
        ctrl_bench.read_figures((CASES / "ctrl_log_garbled.txt").read_text(), 1)


def test_fractional_and_negative_counts_fail():
    for value in ("1.5", "-1", ""):
        text = f"channels = 1\nmismatches = {value}\nconversions = 1000\nunknown_outputs = 0\n"
        with pytest.raises(SystemExit, match="mismatches is not a count"):
            ctrl_bench.read_figures(text, 1)


def test_repeated_count_fails():
    text = (CASES / "ctrl_log.txt").read_text() + "mismatches = 0\n"
    with pytest.raises(SystemExit, match="mismatches is given twice"):
        ctrl_bench.read_figures(text, 1)


def test_counts_summed_in_either_order():
    single = {"mismatches": 0, "conversions": 1208, "unknown_outputs": 3}
    dual = {"mismatches": 7, "conversions": 2416, "unknown_outputs": 0}
    expected = {
        "mismatches": 7, "conversions": 3624, "unknown_outputs": 3,
        "mismatches_single": 0, "conversions_single": 1208, "unknown_outputs_single": 3,
        "mismatches_dual": 7, "conversions_dual": 2416, "unknown_outputs_dual": 0,
    }
    assert ctrl_bench.combine({"single": single, "dual": dual}) == expected
    assert ctrl_bench.combine({"dual": dual, "single": single}) == expected


def test_run_returns_the_printed_counts(tmp_path):
    figures = ctrl_bench.run(tmp_path, [str(CASES / "ctrl_pass_tb.sv")])
    assert figures == {
        "mismatches": 9, "conversions": 4500, "unknown_outputs": 1,
        "mismatches_single": 2, "conversions_single": 1500, "unknown_outputs_single": 0,
        "mismatches_dual": 7, "conversions_dual": 3000, "unknown_outputs_dual": 1,
    }
    assert (tmp_path / "single" / "ctrl_tb.log").exists()
    assert (tmp_path / "dual" / "ctrl_tb.log").exists()


def test_failed_dual_simulation_fails_despite_its_counts(tmp_path):
    with pytest.raises(SystemExit, match="vvp failed"):
        ctrl_bench.run(tmp_path, [str(CASES / "ctrl_fatal_tb.sv")])
    assert (tmp_path / "single" / "ctrl_tb.log").exists()


def test_failed_compile_fails(tmp_path):
    with pytest.raises(SystemExit, match="iverilog failed"):
        ctrl_bench.run(tmp_path, [str(CASES / "ctrl_syntax_error.sv")])
    assert not (tmp_path / "single" / "ctrl_tb.vvp").exists()


def test_bench_without_channel_parameter_fails(tmp_path):
    with pytest.raises(SystemExit, match="iverilog failed"):
        ctrl_bench.run(tmp_path, [str(CASES / "ctrl_no_parameter_tb.sv")])


def test_bench_that_ignores_the_channel_count_fails(tmp_path):
    with pytest.raises(SystemExit, match="ran with channels = 1, not 2"):
        ctrl_bench.run(tmp_path, [str(CASES / "ctrl_other_top_tb.sv")])


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit, match="cannot run iverilog"):
        ctrl_bench.run(tmp_path, [str(CASES / "ctrl_pass_tb.sv")])
