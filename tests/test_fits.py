# Fit tests

import numpy as np
import pytest

from analysis.fits import FitError, line_fit, missing_codes, sine_fit, worst


def test_line_fit_recovers_slope_and_worst_residual():
    x = np.linspace(-1, 1, 9)
    y = 2.0 * x + 1.0
    y[4] += 0.9
    slope, offset, residuals = line_fit(x, y)
    print("slope", slope, "offset", offset)
    assert slope == pytest.approx(2.0, abs=1e-9)
    assert offset == pytest.approx(1.1, abs=1e-9)
    assert worst(residuals) == pytest.approx(0.8, abs=1e-9)


def test_line_fit_keeps_the_sign_of_a_falling_line():
    slope, _, _ = line_fit([0, 1, 2], [4, 2, 0])
    assert slope == pytest.approx(-2.0)


def test_sine_fit_recovers_amplitude_and_a_code_error():
    frequency = 31.25e3
    t = np.arange(32) * 1e-6
    y = 400.0 * np.sin(2 * np.pi * frequency * t + 0.3) + 5.0
    amplitude, _, offset, residuals = sine_fit(t, y, frequency)
    assert amplitude == pytest.approx(400.0, rel=1e-9)
    assert offset == pytest.approx(5.0, abs=1e-9)
    assert worst(residuals) < 1e-9

    y[7] += 3.0
    _, _, _, residuals = sine_fit(t, y, frequency)
    assert residuals[7] > 2.5
    assert worst(residuals) == pytest.approx(residuals[7])


def test_worst_in_both_orders():
    assert worst([1.0, -3.0, 2.0]) == 3.0
    assert worst([2.0, -3.0, 1.0]) == 3.0
    assert worst([-1.0, 4.0]) == 4.0
    assert worst([4.0, -1.0]) == 4.0


def test_missing_codes():
    assert missing_codes([0, 1, 3, 4, 4], 0, 4) == [2]
    assert missing_codes([4, 3, 1, 0], 0, 4) == [2]
    assert missing_codes(range(-5, 6), -5, 5) == []


@pytest.mark.parametrize("x, y", [([0, 1], [0, 1]), ([0, 1, 2], [0, 1]), ([0, 1, float("nan")], [0, 1, 2]), ([1, 1, 1], [0, 1, 2])])
def test_line_fit_refuses_bad_input(x, y):
    with pytest.raises(FitError):
        line_fit(x, y)


def test_bad_inputs_fail():
    with pytest.raises(FitError):
        worst([])
    with pytest.raises(FitError):
        missing_codes([1], 3, 2)
    with pytest.raises(FitError):
        sine_fit([0, 1, 2, 3], [0, 1, 0, -1], 0)
