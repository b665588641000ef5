# Dual macro bench figures

import os
import sys

import numpy as np

from analysis import codes as code_capture
from analysis import fits
from analysis import waves
from analysis.conv_post import CLOCK, sampling_instants
from analysis.power_post import controller_power
from analysis.report import bench_arguments, print_figures, read_figures

CONVERSIONS = 7
CHANNELS = ("a", "b")

# Crosstalk case: channel A is the victim, B the aggressor
VICTIM = "a"
QUIET = 1
MOVING = (2, 3)
DECISIONS = 11
LEVEL_WINDOW = (1.5e-9, 0.5e-9)


def bits(channel):
    return [f"dout{channel}{bit}" for bit in range(10, -1, -1)]


def read_run(folder):
    """Waves, DVALID times, sampling instants, words and sampled inputs of both channels."""
    with open(os.path.join(folder, "codes.txt")) as handle:
        listing = handle.read()
    captured = {channel: code_capture.capture(listing, bits(channel)) for channel in CHANNELS}
    table = waves.read_table(os.path.join(folder, "wave.txt"))
    time = table["time"]
    samples = waves.crossings(time, table["v(phi1)"], 0.5 * table["v(phi1)"].max(), -1)

    valid_times = [valid_time for valid_time, _ in captured["a"]]
    if [valid_time for valid_time, _ in captured["b"]] != valid_times:
        raise SystemExit("dual: the channels' words do not share their DVALID edges")
    if len(valid_times) < CONVERSIONS:
        raise SystemExit(f"dual: {len(valid_times)} words captured, {CONVERSIONS} expected")
    valid_times = np.array(valid_times[:CONVERSIONS])
    instants = sampling_instants(samples, valid_times, "dual")
    codes = {channel: np.array([code for _, code in captured[channel][:CONVERSIONS]]) for channel in CHANNELS}
    inputs = {channel: waves.at(time, table[f"v(sig{channel})"], instants) for channel in CHANNELS}
    return table, valid_times, instants, codes, inputs


def decision_levels(table, valid_times, channel):
    """Differential Y of one channel just before each of its eleven decisions, in volts,
    one row a conversion."""
    time = table["time"]
    clkc = table["v(clkc)"]
    rises = waves.crossings(time, clkc, 0.5 * clkc.max(), 1)
    difference = table[f"v(xadc.x{channel}.yp)"] - table[f"v(xadc.x{channel}.yn)"]
    rows = []
    for valid_time in valid_times:
        own = rises[(rises < valid_time) & (rises > valid_time - 16 * CLOCK)]
        if len(own) != DECISIONS:
            raise SystemExit(f"dual: {len(own)} decisions before the word at {valid_time:.6g} s, "
                             f"{DECISIONS} expected")
        rows.append([float(np.mean(waves.at(time, difference, np.linspace(rise - LEVEL_WINDOW[0],
                                                                          rise - LEVEL_WINDOW[1], 11))))
                     for rise in own])
    return np.array(rows)


def compensation_states(table, instants, channel):
    """Bit 9 of one channel in cycle 5 of each conversion, which is its compensation state c."""
    level = table[f"v(d{channel}9)"]
    middle = waves.at(table["time"], level, np.asarray(instants) + 2.5 * CLOCK)
    return (middle > 0.5 * level.max()).astype(int)


def figures(table, valid_times, instants, codes, inputs):
    result = {}

    # Fit each channel's own line
    lsb = {}
    for channel in CHANNELS:
        slope, _, residuals = fits.line_fit(inputs[channel], codes[channel])
        if slope <= 0:
            raise SystemExit(f"dual: channel {channel.upper()}'s codes fall as its input rises")
        lsb[channel] = 1.0 / slope
        result[f"dc_dev_{channel}_lsb"] = fits.worst(residuals)
        result[f"fs_{channel}_v"] = 512 * lsb[channel]
        result[f"top_share_{channel}"] = min(inputs[channel].max(), -inputs[channel].min()) / result[f"fs_{channel}_v"]
    result["dc_dev_lsb"] = max(result[f"dc_dev_{channel}_lsb"] for channel in CHANNELS)
    result["fs_v"] = min(result[f"fs_{channel}_v"] for channel in CHANNELS)
    result["top_share"] = min(result[f"top_share_{channel}"] for channel in CHANNELS)

    # Judge the first word after release against the second
    for channel in CHANNELS:
        if abs(inputs[channel][0] - inputs[channel][1]) > 1e-6:
            raise SystemExit(f"dual: channel {channel.upper()}'s input moves between its first two conversions")
    result["wake_err_lsb"] = max(abs(int(codes[channel][0]) - int(codes[channel][1])) for channel in CHANNELS)

    # Compare the victim's decisions with the aggressor moving against quiet
    # A change of the victim's word counts in whole LSB, because its held
    # state, and so every later level, then differs too.
    span = [QUIET, *MOVING]
    if np.ptp(inputs[VICTIM][span]) > 1e-6:
        raise SystemExit("dual: the victim's input moves during the crosstalk case")
    if np.any(compensation_states(table, instants[span], VICTIM)):
        raise SystemExit("dual: the victim's pre-comparison found its input negative, so its DAC is not unbalanced")
    levels = decision_levels(table, valid_times[span], VICTIM) / lsb[VICTIM]
    shifts = np.abs(levels[1:] - levels[0])
    word_changes = np.abs(codes[VICTIM][list(MOVING)] - codes[VICTIM][QUIET])
    result["crosstalk_lsb"] = max(float(shifts.max()), float(word_changes.max()))
    result["crosstalk_decision"] = int(np.unravel_index(np.argmax(shifts), shifts.shape)[1])
    return result


def release_delay(table, valid_times):
    """Time from the PD release to the first word, in us."""
    time, pd = table["time"], table["v(pd)"]
    falls = waves.crossings(time, pd, 0.5 * pd.max(), -1)
    if len(falls) != 1:
        raise SystemExit(f"dual: PD is released {len(falls)} times, once expected")
    return (valid_times[0] - falls[0]) * 1e6


def power(folder, corner):
    """Analog power at every corner, and the whole macro's with the routed controller at tt."""
    analog = read_figures(os.path.join(folder, "analog.txt"), ["vdd_uw", "ref_uw"])
    result = {"analog_vdd_uw": analog["vdd_uw"], "reference_uw": analog["ref_uw"]}
    if corner == "tt":
        print("dual: controller activity from OpenSTA", file=sys.stderr)
        active, _ = controller_power("build/activity/dual_active.vcd", design="dual")
        result["controller_uw"] = active * 1e6
        result["active_uw"] = analog["vdd_uw"] + analog["ref_uw"] + active * 1e6
    return result


def main(argv=None):
    def codes_option(parser):
        parser.add_argument("--codes", action="store_true", help="list every word with its sampled input")

    options = bench_arguments("Figures of the dual macro bench", argv, codes_option)
    print(f"dual: reading {options.folder}", file=sys.stderr)
    table, valid_times, instants, codes, inputs = read_run(options.folder)
    result = figures(table, valid_times, instants, codes, inputs)
    result["wake_us"] = release_delay(table, valid_times)
    result.update(power(options.folder, os.environ.get("SIGNOFF_CORNER", "")))
    if options.codes:
        for index, instant in enumerate(instants):
            print(f"{instant * 1e6:10.4f} us  A {inputs['a'][index]:+.5f} V {codes['a'][index]:+5d}"
                  f"  B {inputs['b'][index]:+.5f} V {codes['b'][index]:+5d}")
    print_figures(result)


if __name__ == "__main__":
    main()
