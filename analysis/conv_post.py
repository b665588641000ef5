# Conversion bench figures

import os
import sys

import numpy as np

from analysis import codes as code_capture
from analysis import fits
from analysis import waves
from analysis.report import bench_arguments, print_figures

CLOCK = 62.5e-9
DC_POINTS = 6
DC_CONVERSIONS = 2
SINE_SAMPLES = 8
SINE_PERIOD = 16
HOLD_TIME = 5e-9
FLOAT_WINDOW = 13 * CLOCK - 5e-9
BITS = [f"dout{bit}" for bit in range(10, -1, -1)]


def sampling_instants(samples, valid_times, bench):
    """The PHI1 falling edge 13 cycles before each DVALID, one for each."""
    instants = []
    for valid_time in valid_times:
        earlier = samples[(samples < valid_time) & (samples > valid_time - 16 * CLOCK)]
        if len(earlier) != 1 or abs(valid_time - earlier[0] - 13 * CLOCK) > 0.2 * CLOCK:
            raise SystemExit(f"{bench}: no sampling instant 13 cycles before the code at {valid_time:.6g} s")
        instants.append(earlier[0])
    return np.array(instants)


def conversions(folder, expected=DC_POINTS * DC_CONVERSIONS + SINE_SAMPLES, bench="conv"):
    """Codes paired with their sampling instants and sampled inputs."""
    with open(os.path.join(folder, "codes.txt")) as handle:
        captured = code_capture.capture(handle.read(), BITS)
    table = waves.read_table(os.path.join(folder, "wave.txt"))
    time = table["time"]
    phi1 = table["v(phi1)"]
    samples = waves.crossings(time, phi1, 0.5 * phi1.max(), -1)

    if len(captured) < expected:
        raise SystemExit(f"{bench}: {len(captured)} codes captured, {expected} expected")
    captured = captured[:expected]
    instants = sampling_instants(samples, [valid_time for valid_time, _ in captured], bench)
    values = np.array([code for _, code in captured])
    inputs = waves.at(time, table["v(sig)"], instants)
    return table, instants, values, inputs


def figures(table, instants, values, inputs):
    result = {}

    # Fit a line through every DC code
    # The first code after each step is kept, because a user reads it too.
    dc = slice(0, DC_POINTS * DC_CONVERSIONS)
    for point in range(DC_POINTS):
        span = inputs[point * DC_CONVERSIONS:(point + 1) * DC_CONVERSIONS]
        if np.ptp(span) > 1e-6:
            raise SystemExit(f"conv: DC point {point} is not constant over its conversions")
    slope, offset, residuals = fits.line_fit(inputs[dc], values[dc])
    if slope <= 0:
        raise SystemExit(f"conv: codes fall as the input rises (slope {slope:.4g} per volt)")
    lsb = 1.0 / slope
    result["fs_v"] = 512 * lsb
    result["dc_dev_lsb"] = fits.worst(residuals)
    result["top_share"] = min(inputs[dc].max(), -inputs[dc].min()) / result["fs_v"]

    # Sine fit at the known frequency
    first = DC_POINTS * DC_CONVERSIONS
    sine = slice(first, first + SINE_SAMPLES)
    frequency = 1 / (SINE_PERIOD * 16 * CLOCK)
    _, _, _, sine_residuals = fits.sine_fit(instants[sine], values[sine], frequency)
    result["sine_err_lsb"] = fits.worst(sine_residuals)
    sine_codes = values[sine]
    result["sine_max_code"] = int(sine_codes.max())
    result["sine_min_code"] = int(sine_codes.min())

    # Compare the first sample after each DC step with the last
    time = table["time"]
    held = (waves.at(time, table["v(xadc.xch.yp)"] - table["v(xadc.xch.xp)"], instants)
            - waves.at(time, table["v(xadc.xch.yn)"] - table["v(xadc.xch.xn)"], instants))
    error = held - inputs
    steps = [abs(error[point * DC_CONVERSIONS] - error[(point + 1) * DC_CONVERSIONS - 1])
             for point in range(DC_POINTS)]
    result["track_err_lsb"] = max(steps) / lsb

    # Find the X levels held for 5 ns while converting
    start = instants[0] - 3 * CLOCK
    length = instants[-1] + FLOAT_WINDOW - start
    lows, highs = zip(*(waves.sustained_extremes(time, table[node], [start], length, HOLD_TIME)
                        for node in ("v(xadc.xch.xp)", "v(xadc.xch.xn)")))
    result["x_min_v"] = min(lows)
    result["x_max_v"] = max(highs)

    # Find the Y levels held for 5 ns while Y floats
    lows, highs = zip(*(waves.sustained_extremes(time, table[node], instants, FLOAT_WINDOW, HOLD_TIME)
                        for node in ("v(xadc.xch.yp)", "v(xadc.xch.yn)")))
    result["y_min_v"] = min(lows)
    result["y_max_v"] = max(highs)

    # Gate oxide of the input and transfer switches, held for 5 ns or more
    pairs = [("v(xadc.xch.xs1p.g)", "v(inp)"), ("v(xadc.xch.xs1p.g)", "v(xadc.xch.yp)"),
             ("v(xadc.xch.xs1n.g)", "v(inn)"), ("v(xadc.xch.xs1n.g)", "v(xadc.xch.yn)"),
             ("v(xadc.xch.xs2.g)", "v(xadc.xch.xp)"), ("v(xadc.xch.xs2.g)", "v(xadc.xch.xn)"),
             ("v(xadc.xch.xs2.g)", "v(vcm)")]
    result["oxide_max_v"] = max(
        waves.sustained_max(time, np.abs(table[gate] - table[terminal]), HOLD_TIME)
        for gate, terminal in pairs)
    return result


def main(argv=None):
    def codes_option(parser):
        parser.add_argument("--codes", action="store_true", help="list every code with its sampled input")

    options = bench_arguments("Figures of the conversion bench", argv, codes_option)

    print(f"conv: reading {options.folder}", file=sys.stderr)
    table, instants, values, inputs = conversions(options.folder)
    result = figures(table, instants, values, inputs)
    if options.codes:
        for instant, code, value in zip(instants, values, inputs):
            print(f"{instant * 1e6:10.4f} us  input {value:+.5f} V  code {code:+5d}")
    print_figures(result)


if __name__ == "__main__":
    main()
