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
DC_SETTLE = 2
DC_RECORDED = 4
SINE_SAMPLES = 16
SINE_CYCLES = 1
RAMP_STEPS = 12
OXIDE_TIME = 5e-9
BITS = [f"dout{bit}" for bit in range(10, -1, -1)]


def conversions(folder):
    """Codes paired with their sampling instants and sampled inputs."""
    with open(os.path.join(folder, "codes.txt")) as handle:
        captured = code_capture.capture(handle.read(), BITS)
    table = waves.read_table(os.path.join(folder, "wave.txt"))
    time = table["time"]
    phi1 = table["v(phi1)"]
    samples = waves.crossings(time, phi1, 0.5 * phi1.max(), -1)

    # Pair each code with the sampling instant 13 cycles before its DVALID
    expected = DC_POINTS * (DC_SETTLE + DC_RECORDED) + SINE_SAMPLES + RAMP_STEPS
    if len(captured) < expected:
        raise SystemExit(f"conv: {len(captured)} codes captured, {expected} expected")
    captured = captured[:expected]
    instants = []
    for valid_time, _ in captured:
        earlier = samples[(samples < valid_time) & (samples > valid_time - 16 * CLOCK)]
        if len(earlier) != 1 or abs(valid_time - earlier[0] - 13 * CLOCK) > 0.2 * CLOCK:
            raise SystemExit(f"conv: no sampling instant 13 cycles before the code at {valid_time:.6g} s")
        instants.append(earlier[0])
    instants = np.array(instants)
    values = np.array([code for _, code in captured])
    inputs = waves.at(time, table["v(sig)"], instants)
    return table, instants, values, inputs


def figures(table, instants, values, inputs):
    result = {}

    # Best-fit line through the recorded DC codes
    per_point = DC_SETTLE + DC_RECORDED
    recorded = [point * per_point + DC_SETTLE + index
                for point in range(DC_POINTS) for index in range(DC_RECORDED)]
    for point in range(DC_POINTS):
        span = inputs[point * per_point:(point + 1) * per_point]
        if np.ptp(span) > 1e-6:
            raise SystemExit(f"conv: DC point {point} is not constant over its conversions")
    slope, offset, residuals = fits.line_fit(inputs[recorded], values[recorded])
    if slope <= 0:
        raise SystemExit(f"conv: codes fall as the input rises (slope {slope:.4g} per volt)")
    lsb = 1.0 / slope
    result["fs_v"] = 512 * lsb
    result["dc_dev_lsb"] = fits.worst(residuals)

    # Sine fit at the known frequency
    first = DC_POINTS * per_point
    sine = slice(first, first + SINE_SAMPLES)
    frequency = SINE_CYCLES / (SINE_SAMPLES * 16 * CLOCK)
    _, _, _, sine_residuals = fits.sine_fit(instants[sine], values[sine], frequency)
    result["sine_err_lsb"] = fits.worst(sine_residuals)
    sine_codes = values[sine]
    result["sine_max_code"] = int(sine_codes.max())
    result["sine_min_code"] = int(sine_codes.min())

    # Missing codes on the ramp, one code in from its ends
    ramp = slice(first + SINE_SAMPLES, first + SINE_SAMPLES + RAMP_STEPS)
    ideal = slope * inputs[ramp] + offset
    low, high = int(np.ceil(ideal.min())) + 1, int(np.floor(ideal.max())) - 1
    result["missing_codes"] = len(fits.missing_codes(values[ramp], low, high))

    # Track error after each DC step, against the settled sample
    time = table["time"]
    held = (waves.at(time, table["v(xadc.yp)"] - table["v(xadc.xp)"], instants)
            - waves.at(time, table["v(xadc.yn)"] - table["v(xadc.xn)"], instants))
    error = held - inputs
    steps = [abs(error[point * per_point] - error[(point + 1) * per_point - 1])
             for point in range(DC_POINTS)]
    result["track_err_lsb"] = max(steps) / lsb

    # Node extremes during conversions
    busy = time >= instants[0] - 3 * CLOCK
    result["x_min_v"] = float(min(table["v(xadc.xp)"][busy].min(), table["v(xadc.xn)"][busy].min()))
    result["x_max_v"] = float(max(table["v(xadc.xp)"][busy].max(), table["v(xadc.xn)"][busy].max()))
    cycle4 = instants + CLOCK
    lows, highs = [], []
    for node in ("v(xadc.yp)", "v(xadc.yn)"):
        low_values, high_values = waves.window_extremes(time, table[node], cycle4, CLOCK)
        lows.append(low_values.min())
        highs.append(high_values.max())
    result["y_min_v"] = float(min(lows))
    result["y_max_v"] = float(max(highs))

    # Gate oxide of the input and transfer switches, held for 5 ns or more
    pairs = [("v(xadc.xs1p.g)", "v(inp)"), ("v(xadc.xs1p.g)", "v(xadc.yp)"),
             ("v(xadc.xs1n.g)", "v(inn)"), ("v(xadc.xs1n.g)", "v(xadc.yn)"),
             ("v(xadc.xs2.g)", "v(xadc.xp)"), ("v(xadc.xs2.g)", "v(xadc.xn)"),
             ("v(xadc.xs2.g)", "v(vcm)")]
    result["oxide_max_v"] = max(
        waves.sustained_max(time, np.abs(table[gate] - table[terminal]), OXIDE_TIME)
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
