# Ramp bench figures

import sys

import numpy as np

from analysis import fits
from analysis.conv_post import conversions
from analysis.report import bench_arguments, print_figures

RAMP_STEPS = 12
FULL_SCALE = 0.92
LEAST_SPAN = 4


def figures(inputs, values):
    """Missing codes between the lowest and highest code of the ramp."""
    values = np.asarray(values, dtype=int)
    if len(values) != RAMP_STEPS:
        raise SystemExit(f"ramp: {len(values)} codes for {RAMP_STEPS} steps")

    # Refuse a converter that does not follow the ramp
    # A stuck output would miss no code between its own extremes.
    span = int(values.max() - values.min())
    swept = np.ptp(inputs) / (FULL_SCALE / 512)
    if span < LEAST_SPAN:
        raise SystemExit(f"ramp: codes span {span} for a ramp of {swept:.1f} nominal LSB")
    slope, _, _ = fits.line_fit(inputs, values)
    if slope <= 0:
        raise SystemExit(f"ramp: codes fall as the input rises (slope {slope:.4g} per volt)")

    missing = fits.missing_codes(values, int(values.min()), int(values.max()))
    return {"missing_codes": len(missing), "ramp_low_code": int(values.min()),
            "ramp_high_code": int(values.max())}


def main(argv=None):
    def codes_option(parser):
        parser.add_argument("--codes", action="store_true", help="list every code with its sampled input")

    options = bench_arguments("Figures of the ramp bench", argv, codes_option)
    print(f"ramp: reading {options.folder}", file=sys.stderr)

    # Skip the conversion that refills the stored LSB code after wake-up
    _, instants, values, inputs = conversions(options.folder, RAMP_STEPS + 1, "ramp")
    instants, values, inputs = instants[1:], values[1:], inputs[1:]
    if options.codes:
        for instant, code, value in zip(instants, values, inputs):
            print(f"{instant * 1e6:10.4f} us  input {value:+.6f} V  code {code:+5d}")
    print_figures(figures(inputs, values))


if __name__ == "__main__":
    main()
