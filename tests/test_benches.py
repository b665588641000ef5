# Bench figure tests on made-up conversions

import numpy as np
import pytest

from analysis import conv_post
from analysis.wakeup_post import figures as wakeup_figures

CLOCK = conv_post.CLOCK


def ideal_conversions(full_scale=0.92, error_at=None, error=0.0):
    """An ideal converter with FS = full_scale run through the conv bench's schedule."""
    levels = [-0.95, 0.95, -0.57, 0.57, -0.19, 0.19]
    inputs = [level * full_scale for level in levels for _ in range(6)]
    sine_times = np.arange(conv_post.SINE_SAMPLES) * 16 * CLOCK
    inputs += list(0.9 * full_scale * np.sin(2 * np.pi * sine_times / (conv_post.SINE_SAMPLES * 16 * CLOCK) + 0.1))
    inputs += [(-3 + 0.5 * (step + 1)) * full_scale / 512 for step in range(conv_post.RAMP_STEPS)]
    inputs = np.array(inputs)
    instants = np.arange(len(inputs)) * 16 * CLOCK + 1e-6
    values = np.round(inputs / full_scale * 512)
    if error_at is not None:
        values[error_at] += error

    # Waveforms with X held at 0.6 V and Y at X plus half the input a side
    time = np.arange(0, instants[-1] + 20 * CLOCK, CLOCK / 4)
    held = np.interp(time, instants, inputs)
    table = {
        "time": time,
        "v(xadc.xp)": np.full_like(time, 0.6),
        "v(xadc.xn)": np.full_like(time, 0.6),
        "v(xadc.yp)": 0.5 + held / 2,
        "v(xadc.yn)": 0.5 - held / 2,
        "v(vcm)": np.full_like(time, 0.6),
        "v(inp)": 0.5 + held / 2,
        "v(inn)": 0.5 - held / 2,
        "v(xadc.xs1p.g)": 0.5 + held / 2 + 1.1,
        "v(xadc.xs1n.g)": 0.5 - held / 2 + 1.1,
        "v(xadc.xs2.g)": np.full_like(time, 1.8),
    }
    return table, instants, values, inputs


def test_ideal_converter_figures():
    result = conv_post.figures(*ideal_conversions())
    print(result)
    assert result["fs_v"] == pytest.approx(0.92, rel=0.01)
    assert result["dc_dev_lsb"] <= 0.5
    assert result["sine_err_lsb"] <= 0.6
    assert result["missing_codes"] == 0
    assert result["oxide_max_v"] == pytest.approx(1.2, abs=0.01)


def test_half_full_scale_reads_as_half():
    result = conv_post.figures(*ideal_conversions(full_scale=0.46))
    assert result["fs_v"] == pytest.approx(0.46, rel=0.01)


def test_sine_code_error_is_caught():
    first = 36
    result = conv_post.figures(*ideal_conversions(error_at=first + 5, error=4))
    assert result["sine_err_lsb"] > 3


def test_falling_codes_fail():
    table, instants, values, inputs = ideal_conversions()
    with pytest.raises(SystemExit, match="codes fall"):
        conv_post.figures(table, instants, -values, inputs)


def test_wakeup_picks_the_worse_release_in_both_orders():
    settled = [(1e-6 * index, 100) for index in range(20)]
    good = (0.0, [(3.6e-6, 100)] + settled[1:])
    late = (30e-6, [(34.1e-6, 103)])
    result = wakeup_figures([good, late], 0)
    assert result["wake_err_lsb"] == pytest.approx(3)
    assert result["wake_us"] == pytest.approx(4.1)
    swapped = (0.0, [(4.1e-6, 97)] + settled[1:])
    result = wakeup_figures([swapped, (30e-6, [(33.6e-6, 100)])], 0)
    assert result["wake_err_lsb"] == pytest.approx(3)
    assert result["wake_us"] == pytest.approx(4.1)
