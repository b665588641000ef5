# Dual bench figure tests on made-up conversions

import numpy as np
import pytest

from analysis import dual_post

CLOCK = dual_post.CLOCK
FULL_SCALE = 0.94
LSB = FULL_SCALE / 512
VICTIM = 0.5 * 0.92 / 512
LEVELS_A = [None, None, None, None, 0.95, -0.95, 0.57]
LEVELS_B = [0.95, 0.95, -0.95, 0.95, -0.57, 0.57, -0.19]
DECISION_CYCLES = [0] + list(range(3, 13))


def dual_run(kicks=None, victim_words=None, negative_at=None):
    """An ideal dual run; kicks maps (conversion, decision) to LSB added to the
    victim's level there."""
    inputs = {
        "a": np.array([VICTIM if level is None else level * 0.955 for level in LEVELS_A]),
        "b": np.array(LEVELS_B) * 0.955,
    }
    codes = {channel: np.floor(inputs[channel] / LSB).astype(int) for channel in dual_post.CHANNELS}
    if victim_words:
        for index, word in victim_words.items():
            codes["a"][index] = word
    valid_times = 4e-6 + np.arange(dual_post.CONVERSIONS) * 16 * CLOCK
    instants = valid_times - 13 * CLOCK

    # CLKC pulses at each decision, with Y holding a level of its own before each
    time = np.arange(0, valid_times[-1] + 4 * CLOCK, 0.1e-9)
    clkc = np.zeros_like(time)
    difference = np.zeros_like(time)
    da9 = np.zeros_like(time)
    for conversion, instant in enumerate(instants):
        for decision, cycle in enumerate(DECISION_CYCLES):
            rise = instant + (cycle + 0.5) * CLOCK
            clkc[(time >= rise) & (time < rise + 0.4 * CLOCK)] = 1.2
            level = (-1) ** decision * (decision + 0.5)
            if kicks:
                level += kicks.get((conversion, decision), 0.0)
            difference[(time >= rise - 0.9 * CLOCK) & (time < rise)] = level * LSB
        da9[(time > instant - 10 * CLOCK) & (time < instant)] = 1.2
        if conversion == negative_at:
            da9[(time > instant + CLOCK) & (time < instant + 3 * CLOCK)] = 1.2
    table = {"time": time, "v(clkc)": clkc, "v(da9)": da9,
             "v(xadc.xa.yp)": 0.5 + difference / 2, "v(xadc.xa.yn)": 0.5 - difference / 2}
    return table, valid_times, instants, codes, inputs


def test_ideal_dual_run():
    result = dual_post.figures(*dual_run())
    print(result)
    assert result["dc_dev_lsb"] <= 1.0
    assert result["fs_v"] == pytest.approx(FULL_SCALE, rel=0.01)
    assert result["crosstalk_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["wake_err_lsb"] == 0
    assert result["top_share"] == pytest.approx(0.955 * 0.95 / FULL_SCALE, abs=0.01)


def test_crosstalk_in_either_moving_conversion():
    for kicks in ({(2, 10): 0.3}, {(3, 0): -0.3}, {(2, 4): 0.1, (3, 6): -0.3}, {(2, 4): -0.3, (3, 6): 0.1}):
        result = dual_post.figures(*dual_run(kicks=kicks))
        assert result["crosstalk_lsb"] == pytest.approx(0.3, rel=0.01)


def test_crosstalk_names_its_decision():
    result = dual_post.figures(*dual_run(kicks={(2, 7): 0.2, (3, 2): 0.05}))
    assert result["crosstalk_decision"] == 7


def test_quiet_conversion_is_the_reference():
    result = dual_post.figures(*dual_run(kicks={(1, 5): 0.4}))
    assert result["crosstalk_lsb"] == pytest.approx(0.4, rel=0.01)
    result = dual_post.figures(*dual_run(kicks={(0, 5): 0.4, (4, 5): 0.4}))
    assert result["crosstalk_lsb"] == pytest.approx(0, abs=1e-9)


def test_victim_word_change_counts_whole_lsb():
    result = dual_post.figures(*dual_run(victim_words={3: 1}))
    assert result["crosstalk_lsb"] == pytest.approx(1)


def test_negative_victim_fails():
    with pytest.raises(SystemExit, match="pre-comparison"):
        dual_post.figures(*dual_run(negative_at=2))


def test_worst_channel_in_both_orders():
    for bad in dual_post.CHANNELS:
        table, valid_times, instants, codes, inputs = dual_run()
        codes[bad] = codes[bad].copy()
        codes[bad][6] += 5
        result = dual_post.figures(table, valid_times, instants, codes, inputs)
        assert result["dc_dev_lsb"] == pytest.approx(result[f"dc_dev_{bad}_lsb"])
        assert result["dc_dev_lsb"] > 3


def test_wake_error_in_either_channel():
    for bad, step in (("a", 3), ("b", -3)):
        table, valid_times, instants, codes, inputs = dual_run()
        codes[bad] = codes[bad].copy()
        codes[bad][0] += step
        assert dual_post.figures(table, valid_times, instants, codes, inputs)["wake_err_lsb"] == 3


def test_bad_runs_fail():
    table, valid_times, instants, codes, inputs = dual_run()
    moved = {"a": inputs["a"].copy(), "b": inputs["b"]}
    moved["a"][2] += 0.1
    with pytest.raises(SystemExit, match="victim's input moves"):
        dual_post.figures(table, valid_times, instants, codes, moved)
    silent = dict(table, **{"v(clkc)": np.where(table["time"] < instants[2], table["v(clkc)"], 0.0)})
    with pytest.raises(SystemExit, match="decisions before"):
        dual_post.figures(silent, valid_times, instants, codes, inputs)
    with pytest.raises(SystemExit, match="fall"):
        dual_post.figures(table, valid_times, instants, {"a": codes["a"], "b": -codes["b"]}, inputs)
    with pytest.raises(KeyError):
        dual_post.figures({name: table[name] for name in ("time", "v(clkc)", "v(da9)")},
                          valid_times, instants, codes, inputs)
