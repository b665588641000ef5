# Waveform tables written by ngspice wrdata

import numpy as np


class WaveError(ValueError):
    pass


def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames; returns name -> array."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise WaveError(f"{path} holds a row that is not numbers: {error}") from None
    if not header or len(header) != data.shape[1]:
        raise WaveError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    if data.shape[0] < 2:
        raise WaveError(f"{path} holds fewer than two rows")
    table = {name.lower(): data[:, column] for column, name in enumerate(header)}
    if np.any(np.diff(table[header[0].lower()]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return table


def crossings(time, value, level, edge):
    """Times at which value crosses level, rising (edge = +1) or falling (edge = -1)."""
    if edge not in (1, -1):
        raise WaveError("edge must be +1 or -1")
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == (edge > 0)]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def at(time, value, instants):
    """Value interpolated at the given instants."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveError("an instant lies outside the waveform")
    return np.interp(instants, time, value)


def sustained_max(time, value, duration, step=0.1e-9):
    """Largest level that value holds or exceeds for at least duration."""
    if duration <= 0 or step <= 0 or duration < step:
        raise WaveError("duration and step must be positive, duration at least one step")
    if time[-1] - time[0] < duration:
        raise WaveError("the waveform is shorter than the duration")
    grid = np.arange(time[0], time[-1], step)
    sampled = np.interp(grid, time, value)
    width = int(round(duration / step)) + 1
    held = sampled[: len(sampled) - width + 1].copy()
    for shift in range(1, width):
        np.minimum(held, sampled[shift: len(sampled) - width + 1 + shift], out=held)
    return float(held.max())


def sustained_extremes(time, value, starts, length, duration, step=0.1e-9):
    """Lowest and highest levels that value holds for at least duration inside
    any window [start, start + length]."""
    if length < duration:
        raise WaveError("a window must be at least as long as the duration")
    lows, highs = [], []
    for start in starts:
        if start < time[0] or start + length > time[-1]:
            raise WaveError(f"the window at {start:.6g} s lies outside the waveform")
        inside = (time > start) & (time < start + length)
        window_time = np.concatenate(([start], time[inside], [start + length]))
        window_value = np.interp(window_time, time, value)
        highs.append(sustained_max(window_time, window_value, duration, step))
        lows.append(-sustained_max(window_time, -window_value, duration, step))
    if not lows:
        raise WaveError("no windows to judge")
    return min(lows), max(highs)
