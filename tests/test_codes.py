# Code capture tests

from pathlib import Path

import pytest

from analysis.codes import CaptureError, capture, read_events

CASES = Path(__file__).parent / "cases"
BITS = ["b2", "b1", "b0"]


def test_codes_read_as_twos_complement_at_each_valid_edge():
    text = (CASES / "events_three_codes.txt").read_text()
    codes = capture(text, BITS)
    print("captured", codes)
    assert [code for _, code in codes] == [3, -3, -3]
    assert [round(time * 1e6, 3) for time, _ in codes] == [1.0, 2.0, 3.0]


def test_bit_order_matters():
    text = (CASES / "events_three_codes.txt").read_text()
    codes = capture(text, list(reversed(BITS)))
    assert [code for _, code in codes] == [-2, -3, -3]


def test_unknown_bit_fails():
    with pytest.raises(CaptureError, match="unknown"):
        capture((CASES / "events_unknown_bit.txt").read_text(), BITS)


def test_short_row_fails():
    with pytest.raises(CaptureError, match="states for"):
        capture((CASES / "events_short_row.txt").read_text(), BITS)


def test_missing_node_fails():
    with pytest.raises(CaptureError, match="lacks b3"):
        capture((CASES / "events_three_codes.txt").read_text(), ["b3"] + BITS)


def test_empty_listing_fails():
    with pytest.raises(CaptureError, match="Time or Step"):
        read_events("")
