# Agreement bench tests

from pathlib import Path

import pytest

from analysis.agree import ROOT, AgreeError, agreement
from model.blocks import BlockError, bench_deck

CASES = Path(__file__).parent / "cases"


def test_rms_and_largest_difference():
    rms, largest = agreement([10, -20, 30, 0], [10, -18, 29, 0])
    assert rms == pytest.approx((5 / 4) ** 0.5)
    assert largest == 2


def test_sign_of_difference_does_not_matter():
    assert agreement([1, 5], [4, 5]) == agreement([4, 5], [1, 5])


def test_unequal_lengths_fail():
    with pytest.raises(AgreeError):
        agreement([1, 2, 3], [1, 2])


def test_no_codes_fail():
    with pytest.raises(AgreeError):
        agreement([], [])


def test_header_and_netlist_follow_the_title():
    deck = bench_deck("title line\n.include $ROOT/tests/cases/agree_include.sp\n.end\n",
                      "corner.spice", "cells.spice")
    lines = deck.splitlines()
    assert lines[0] == "title line"
    assert lines[1].startswith(".include ") and lines[1].endswith("corner.spice")
    assert lines[2].startswith(".include ") and lines[2].endswith("cells.spice")
    assert f'simulation="{ROOT}/build/cosim/timesar_cosim.so"' in deck
    assert "$ROOT" not in deck


def test_deck_without_body_fails():
    with pytest.raises(BlockError):
        bench_deck("title only\n", "corner.spice", "cells.spice")
