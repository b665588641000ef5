# Wake-up bench figures

import os
import sys

import numpy as np

from analysis import codes as code_capture
from analysis import waves
from analysis.conv_post import BITS
from analysis.report import bench_arguments, print_figures

FIRST_SETTLED = 8
LAST_SETTLED = 11


def releases(folder):
    """Codes grouped by the power-down release that precedes them."""
    with open(os.path.join(folder, "codes.txt")) as handle:
        captured = code_capture.capture(handle.read(), BITS)
    table = waves.read_table(os.path.join(folder, "wave.txt"))
    time, pd = table["time"], table["v(pd)"]
    level = 0.5 * pd.max()
    falls = waves.crossings(time, pd, level, -1)
    rises = waves.crossings(time, pd, level, 1)
    if len(falls) < 1:
        raise SystemExit("wakeup: PD is never released")

    # The first release settles, later ones need only their first code
    groups = []
    for index, release in enumerate(falls):
        later = [rise for rise in rises if rise > release]
        end = later[0] if later else time[-1]
        group = [(t, code) for t, code in captured if release < t < end]
        needed = LAST_SETTLED + 1 if index == 0 else 1
        if len(group) < needed:
            raise SystemExit(f"wakeup: {len(group)} codes after release {index + 1}, {needed} needed")
        groups.append((release, group))

    # Codes while powered down mean the conversion was not abandoned
    stray = 0
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        end = later[0] if later else time[-1]
        stray += sum(1 for t, _ in captured if rise < t < end)
    return groups, stray


def figures(groups, stray):
    """The input is the same DC level throughout, so every release is judged
    against the codes that settle after the first."""
    first = np.array([code for _, code in groups[0][1]], dtype=float)
    settled = first[FIRST_SETTLED:LAST_SETTLED + 1].mean()
    errors, delays = [], []
    for release, group in groups:
        values = np.array([code for _, code in group], dtype=float)
        errors.append(abs(values[0] - settled))
        delays.append(group[0][0] - release)
        print(f"wakeup: release at {release * 1e6:.3f} us, first code {values[0]:+.0f} "
              f"after {delays[-1] * 1e6:.3f} us, settled {settled:+.2f}", file=sys.stderr)
    return {"wake_err_lsb": max(errors), "wake_us": max(delays) * 1e6, "pd_codes": stray}


def main(argv=None):
    options = bench_arguments("Figures of the wake-up bench", argv)
    print_figures(figures(*releases(options.folder)))


if __name__ == "__main__":
    main()
