# Model agreement with the transistors

import os
import sys
from pathlib import Path

import numpy as np

from analysis import waves
from analysis.conv_post import conversions
from analysis.report import print_figures
from model import blocks
from model.timesar_model import convert

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "agree.sp"
SAMPLES = 8


class AgreeError(RuntimeError):
    pass


def simulate(header, netlist, folder):
    """Run the whole macro on the eight-sample sine in folder/agree, and return that folder."""
    print("agree: whole macro on the eight-sample sine", file=sys.stderr, flush=True)
    blocks.run_bench(DECK, header, netlist, folder)
    return Path(folder) / DECK.stem


def agreement(transistor, model):
    """Rms and largest difference of two code lists of equal length."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.size == 0:
        raise AgreeError(f"{transistor.size} transistor codes against {model.size} model codes")
    difference = transistor - model
    return float(np.sqrt(np.mean(difference ** 2))), float(np.max(np.abs(difference)))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as missing:
        print(f"agree: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        # Take the corner's parameters from block runs
        print("agree: block runs for the model's parameters", file=sys.stderr, flush=True)
        parameters = blocks.parameters_from(blocks.measure_all(header, netlist, folder),
                                            blocks.Corner.from_environment())

        # Convert the same samples on transistors and in the model
        run = simulate(header, netlist, folder)
        table, instants, codes, _ = conversions(run, expected=SAMPLES, bench="agree")
        inputs = waves.at(table["time"], table["v(sig)"], instants + parameters.aperture)
        predicted = convert(inputs, parameters, noise=False, mismatch=False)
        rms, largest = agreement(codes, predicted)
    except (AgreeError, OSError, ValueError) as failure:
        print(f"agree: {failure}", file=sys.stderr)
        return 1

    # Keep the codes for the datasheet's plot
    rows = ["time_us input_v transistor_code model_code"]
    for instant, value, code, model_code in zip(instants, inputs, codes, predicted):
        rows.append(f"{instant * 1e6:.4f} {value:+.6f} {code:d} {model_code:d}")
        print(f"agree: {instant * 1e6:8.4f} us  input {value:+.5f} V  transistors {code:+5d}  model {model_code:+5d}")
    (folder / "agree_codes.txt").write_text("\n".join(rows) + "\n")
    print("note: the model converts without noise or mismatch, with the corner's systematic figures from block runs,")
    print("note: each input read at PHI1's falling edge plus the model's aperture")
    print_figures({"agree_rms_lsb": rms, "agree_max_lsb": largest, "model_fs_v": parameters.full_scale,
                   "aperture_ns": parameters.aperture * 1e9})
    return 0


if __name__ == "__main__":
    sys.exit(main())
