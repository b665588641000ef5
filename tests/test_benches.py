# Bench figure tests on made-up conversions

import numpy as np
import pytest

from analysis import conv_post, ramp_post
from analysis.wakeup_post import figures as wakeup_figures

CLOCK = conv_post.CLOCK


def ideal_conversions(full_scale=0.92, error_at=None, error=0.0):
    """An ideal converter with FS = full_scale run through the conv bench's schedule."""
    levels = [-0.95, 0.95, -0.57, 0.57, -0.19, 0.19]
    inputs = [level * full_scale for level in levels for _ in range(conv_post.DC_CONVERSIONS)]
    sine_times = np.arange(conv_post.SINE_SAMPLES) * 16 * CLOCK
    inputs += list(0.9 * full_scale * np.sin(2 * np.pi * sine_times / (conv_post.SINE_PERIOD * 16 * CLOCK) + 0.8))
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
        "v(xadc.xch.xp)": np.full_like(time, 0.6),
        "v(xadc.xch.xn)": np.full_like(time, 0.6),
        "v(xadc.xch.yp)": 0.5 + held / 2,
        "v(xadc.xch.yn)": 0.5 - held / 2,
        "v(vcm)": np.full_like(time, 0.6),
        "v(inp)": 0.5 + held / 2,
        "v(inn)": 0.5 - held / 2,
        "v(xadc.xch.xs1p.g)": 0.5 + held / 2 + 1.1,
        "v(xadc.xch.xs1n.g)": 0.5 - held / 2 + 1.1,
        "v(xadc.xch.xs2.g)": np.full_like(time, 1.8),
    }
    return table, instants, values, inputs


def test_ideal_converter_figures():
    result = conv_post.figures(*ideal_conversions())
    print(result)
    assert result["fs_v"] == pytest.approx(0.92, rel=0.01)
    assert result["dc_dev_lsb"] <= 0.5
    assert result["sine_err_lsb"] <= 0.6
    assert result["oxide_max_v"] == pytest.approx(1.2, abs=0.01)
    assert result["top_share"] == pytest.approx(0.95, abs=0.005)
    assert result["x_min_v"] == pytest.approx(0.6) and result["x_max_v"] == pytest.approx(0.6)
    assert result["track_err_lsb"] < 0.01


def test_top_share_takes_the_smaller_side_in_both_orders():
    for top, bottom in ((0.97, -0.95), (0.95, -0.97)):
        table, instants, values, inputs = ideal_conversions()
        dc = conv_post.DC_POINTS * conv_post.DC_CONVERSIONS
        inputs[:dc][inputs[:dc] > 0.8] = top * 0.92
        inputs[:dc][inputs[:dc] < -0.8] = bottom * 0.92
        values[:dc] = np.round(inputs[:dc] / 0.92 * 512)
        result = conv_post.figures(table, instants, values, inputs)
        assert result["top_share"] == pytest.approx(0.95, abs=0.005)


def glitch(table, node, start, width, level):
    time = table["time"]
    extra = np.array([start - 0.01e-9, start, start + width, start + width + 0.01e-9])
    merged = np.union1d(time, extra)
    for name in list(table):
        if name != "time":
            table[name] = np.interp(merged, time, table[name])
    table["time"] = merged
    inside = (merged >= start) & (merged <= start + width)
    table[node][inside] = level


def test_x_and_y_levels_ignore_short_glitches():
    table, instants, values, inputs = ideal_conversions()
    glitch(table, "v(xadc.xch.xp)", instants[3] + 100e-9, 1e-9, -0.3)
    glitch(table, "v(xadc.xch.yn)", instants[5] + 200e-9, 1e-9, -0.4)
    result = conv_post.figures(table, instants, values, inputs)
    assert result["x_min_v"] == pytest.approx(0.6)
    assert result["y_min_v"] > -0.2


def test_x_and_y_levels_held_for_10_ns_are_caught():
    table, instants, values, inputs = ideal_conversions()
    glitch(table, "v(xadc.xch.xn)", instants[3] + 100e-9, 10e-9, -0.3)
    glitch(table, "v(xadc.xch.yp)", instants[5] + 200e-9, 10e-9, 1.45)
    glitch(table, "v(xadc.xch.yn)", instants[7] + 200e-9, 10e-9, -0.25)
    result = conv_post.figures(table, instants, values, inputs)
    assert result["x_min_v"] == pytest.approx(-0.3, abs=1e-6)
    assert result["x_max_v"] == pytest.approx(0.6)
    assert result["y_max_v"] == pytest.approx(1.45, abs=1e-6)
    assert result["y_min_v"] == pytest.approx(-0.25, abs=1e-6)


def test_y_outside_its_float_windows_is_not_judged():
    table, instants, values, inputs = ideal_conversions()
    glitch(table, "v(xadc.xch.yp)", instants[5] - 100e-9, 10e-9, 1.45)
    result = conv_post.figures(table, instants, values, inputs)
    assert result["y_max_v"] < 1.0


def test_track_error_after_a_step_is_caught():
    table, instants, values, inputs = ideal_conversions()
    first = 2 * conv_post.DC_CONVERSIONS
    time = table["time"]
    lsb = 0.92 / 512
    near = np.abs(time - instants[first]) < 2e-9
    table["v(xadc.xch.yp)"] = table["v(xadc.xch.yp)"].copy()
    table["v(xadc.xch.yp)"][near] += 0.5 * lsb
    result = conv_post.figures(table, instants, values, inputs)
    assert result["track_err_lsb"] == pytest.approx(0.5, abs=0.05)


def test_half_full_scale_reads_as_half():
    result = conv_post.figures(*ideal_conversions(full_scale=0.46))
    assert result["fs_v"] == pytest.approx(0.46, rel=0.01)


def test_sine_code_error_is_caught():
    first = conv_post.DC_POINTS * conv_post.DC_CONVERSIONS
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


def ramp(full_scale=0.92, offset=0.0):
    inputs = np.array([(-3 + 0.5 * (step + 1)) * 0.92 / 512 for step in range(ramp_post.RAMP_STEPS)])
    return inputs, np.round(inputs / full_scale * 512 + offset).astype(int)


def test_ideal_ramp_misses_no_code():
    for full_scale in (0.92, 0.96):
        inputs, values = ramp(full_scale, 0.3)
        result = ramp_post.figures(inputs, values)
        print(result)
        assert result["missing_codes"] == 0
        assert result["ramp_high_code"] - result["ramp_low_code"] >= 5


def test_ramp_without_bit_0_misses_every_odd_code():
    inputs, values = ramp()
    result = ramp_post.figures(inputs, 2 * np.floor(values / 2))
    assert result["missing_codes"] == 2


def test_ramp_missing_one_code_in_both_orders():
    inputs, values = ramp()
    for gap in (values.min() + 1, values.max() - 1):
        bent = np.where(values == gap, gap + 1, values)
        assert ramp_post.figures(inputs, bent)["missing_codes"] == 1


def test_stuck_or_falling_ramp_fails():
    inputs, values = ramp()
    with pytest.raises(SystemExit, match="span"):
        ramp_post.figures(inputs, np.zeros_like(values))
    with pytest.raises(SystemExit, match="fall"):
        ramp_post.figures(inputs, -values)
    with pytest.raises(SystemExit, match="codes for"):
        ramp_post.figures(inputs[:-1], values[:-1])
