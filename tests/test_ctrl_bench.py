# Controller bench parser and run tests

from pathlib import Path

import pytest

from analysis import ctrl_bench

CASES = Path(__file__).parent / "cases"


def test_counts_read_from_the_log():
    figures = ctrl_bench.read_figures((CASES / "ctrl_log.txt").read_text())
    assert figures == {"mismatches": 3, "conversions": 1208, "unknown_outputs": 12}


def test_missing_count_fails():
    with pytest.raises(SystemExit, match="unknown_outputs missing"):
        ctrl_bench.read_figures((CASES / "ctrl_log_missing.txt").read_text())


def test_garbled_count_fails():
    with pytest.raises(SystemExit, match="conversions is not a count"):
        ctrl_bench.read_figures((CASES / "ctrl_log_garbled.txt").read_text())


def test_fractional_and_negative_counts_fail():
    for value in ("1.5", "-1", ""):
        text = f"mismatches = {value}\nconversions = 1000\nunknown_outputs = 0\n"
        with pytest.raises(SystemExit, match="mismatches is not a count"):
            ctrl_bench.read_figures(text)


def test_repeated_count_fails():
    text = (CASES / "ctrl_log.txt").read_text() + "mismatches = 0\n"
    with pytest.raises(SystemExit, match="mismatches is given twice"):
        ctrl_bench.read_figures(text)


def test_run_returns_the_printed_counts(tmp_path):
    figures = ctrl_bench.run(tmp_path, [str(CASES / "ctrl_pass_tb.sv")])
    assert figures == {"mismatches": 2, "conversions": 1500, "unknown_outputs": 0}


def test_failed_simulation_fails_despite_its_counts(tmp_path):
    with pytest.raises(SystemExit, match="vvp failed"):
        ctrl_bench.run(tmp_path, [str(CASES / "ctrl_fatal_tb.sv")])


def test_failed_compile_fails(tmp_path):
    with pytest.raises(SystemExit, match="iverilog failed"):
        ctrl_bench.run(tmp_path, [str(CASES / "ctrl_syntax_error.sv")])
    assert not (tmp_path / "ctrl_tb.vvp").exists()
