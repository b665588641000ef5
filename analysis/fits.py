# Line and sine fits for converter codes

import numpy as np


class FitError(ValueError):
    pass


def _arrays(x, y, least):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise FitError("inputs must be two sequences of equal length")
    if len(x) < least:
        raise FitError(f"at least {least} points are needed, got {len(x)}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("inputs contain a value that is not finite")
    return x, y


def line_fit(x, y):
    """Least-squares line y = slope * x + offset; returns slope, offset, residuals."""
    x, y = _arrays(x, y, 3)
    if np.ptp(x) == 0:
        raise FitError("all x values are equal")
    slope, offset = np.polyfit(x, y, 1)
    return slope, offset, y - (slope * x + offset)


def sine_fit(t, y, frequency):
    """Three-parameter sine fit at a known frequency; returns amplitude, phase, offset, residuals."""
    t, y = _arrays(t, y, 4)
    if not frequency > 0:
        raise FitError("frequency must be positive")
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.cos(omega * t), np.sin(omega * t), np.ones_like(t)])
    if np.linalg.matrix_rank(basis) < 3:
        raise FitError("sample times do not resolve the sine")
    (a, b, offset), *_ = np.linalg.lstsq(basis, y, rcond=None)
    return np.hypot(a, b), np.arctan2(-b, a), offset, y - basis @ np.array([a, b, offset])


def worst(values):
    """Largest magnitude of a sequence."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError("no finite values to judge")
    return float(np.max(np.abs(values)))


def missing_codes(codes, low, high):
    """Codes in low..high that never occur."""
    if low > high:
        raise FitError("empty code range")
    seen = set(int(code) for code in codes)
    return [code for code in range(low, high + 1) if code not in seen]
