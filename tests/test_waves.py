# Waveform table tests

from pathlib import Path

import numpy as np
import pytest

from analysis.waves import WaveError, at, crossings, read_table, window_extremes

CASES = Path(__file__).parent / "cases"


def test_table_and_edges():
    table = read_table(CASES / "wave_triangle.txt")
    assert sorted(table) == ["time", "v(a)", "v(b)"]
    rising = crossings(table["time"], table["v(a)"], 0.5, 1)
    falling = crossings(table["time"], table["v(a)"], 0.5, -1)
    print("rising", rising, "falling", falling)
    assert np.allclose(rising, [0.5e-9, 2.5e-9])
    assert np.allclose(falling, [1.5e-9])
    assert np.allclose(crossings(table["time"], table["v(b)"], 0.5, -1), [2.5e-9])


def test_interpolation_and_windows():
    table = read_table(CASES / "wave_triangle.txt")
    assert np.allclose(at(table["time"], table["v(a)"], [0.25e-9, 1.5e-9]), [0.25, 0.5])
    lows, highs = window_extremes(table["time"], table["v(a)"], [0.0, 1.0e-9], 1.0e-9)
    assert list(lows) == [0.0, 0.0]
    assert list(highs) == [1.0, 1.0]
    with pytest.raises(WaveError):
        at(table["time"], table["v(a)"], [5e-9])


def test_garbled_table_fails():
    with pytest.raises(WaveError):
        read_table(CASES / "wave_garbled.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        read_table(tmp_path / "absent.txt")
