# Waveform table tests

from pathlib import Path

import numpy as np
import pytest

from analysis.waves import WaveError, at, crossings, read_table, sustained_extremes, sustained_max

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


def test_interpolation():
    table = read_table(CASES / "wave_triangle.txt")
    assert np.allclose(at(table["time"], table["v(a)"], [0.25e-9, 1.5e-9]), [0.25, 0.5])
    with pytest.raises(WaveError):
        at(table["time"], table["v(a)"], [5e-9])


def test_garbled_table_fails():
    with pytest.raises(WaveError):
        read_table(CASES / "wave_garbled.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        read_table(tmp_path / "absent.txt")


def test_sustained_max_ignores_short_spikes():
    time = np.array([0, 10e-9, 10.1e-9, 12e-9, 12.1e-9, 30e-9, 30.1e-9, 40e-9])
    value = np.array([1.0, 1.0, 1.5, 1.5, 1.2, 1.2, 1.0, 1.0])
    held = sustained_max(time, value, 5e-9)
    print("held", held)
    assert held == pytest.approx(1.2, abs=1e-6)
    assert sustained_max(time, value, 1e-9) == pytest.approx(1.5, abs=1e-6)
    assert sustained_max(time[-1] - time[::-1], value[::-1], 5e-9) == pytest.approx(1.2, abs=1e-6)


def test_sustained_max_refuses_a_short_wave():
    with pytest.raises(WaveError):
        sustained_max(np.array([0.0, 1e-9]), np.array([0.0, 1.0]), 5e-9)


def test_sustained_extremes_in_windows():
    time = np.linspace(0, 100e-9, 1001)
    value = np.zeros_like(time)
    value[(time > 10e-9) & (time < 20e-9)] = -0.5
    value[(time > 30e-9) & (time < 32e-9)] = -0.9
    value[(time > 60e-9) & (time < 70e-9)] = 0.8
    low, high = sustained_extremes(time, value, [0, 50e-9], 40e-9, 5e-9)
    print("low", low, "high", high)
    assert low == pytest.approx(-0.5, abs=1e-6)
    assert high == pytest.approx(0.8, abs=1e-6)
    assert sustained_extremes(time, value, [50e-9, 0], 40e-9, 5e-9) == (low, high)
    low, high = sustained_extremes(time, value, [50e-9], 40e-9, 5e-9)
    assert low == pytest.approx(0.0, abs=1e-6)


def test_sustained_extremes_refuse_bad_windows():
    time = np.linspace(0, 100e-9, 101)
    value = np.zeros_like(time)
    with pytest.raises(WaveError):
        sustained_extremes(time, value, [80e-9], 40e-9, 5e-9)
    with pytest.raises(WaveError):
        sustained_extremes(time, value, [0], 2e-9, 5e-9)
    with pytest.raises(WaveError):
        sustained_extremes(time, value, [], 40e-9, 5e-9)
