# Model agreement with the transistors

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from analysis import waves
from analysis.conv_post import conversions
from analysis.report import print_figures

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "agree.sp"
SAMPLES = 8


class AgreeError(RuntimeError):
    pass


def inlined(text, root=ROOT):
    """Text with $ROOT filled in and the project's own includes inlined.

    ngspice leaves $ROOT unexpanded inside a model's quoted parameters, so the
    project's files are read in here, as signoff does for a plain deck.
    """
    lines = []
    for line in text.replace("$ROOT", str(root)).splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and Path(fields[1]).is_relative_to(root):
            lines.append(inlined(Path(fields[1]).read_text(), root))
        else:
            lines.append(line)
    return "\n".join(lines)


def wrapped_deck(text, header, netlist):
    """The bench deck with the corner's header and netlist after its title line."""
    title, _, body = text.partition("\n")
    if not title.strip() or not body.strip():
        raise AgreeError("the agreement deck has no title line or no body")
    return f"{title}\n.include {header}\n.include {netlist}\n{inlined(body)}\n"


def simulate(header, netlist, folder):
    """Run the whole macro on the eight-sample sine in folder; ngspice must exit cleanly."""
    deck = Path(folder) / "agree.sp"
    deck.write_text(wrapped_deck(DECK.read_text(), header, netlist))
    log = Path(folder) / "agree.log"
    print("agree: whole macro on the eight-sample sine", file=sys.stderr, flush=True)
    with open(log, "w") as handle:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text().splitlines() if line.lstrip().lower().startswith("error")]
    if run.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit code {run.returncode}"
        raise AgreeError(f"ngspice failed on the agreement deck ({reason}); see {log}")


def agreement(transistor, model):
    """Rms and largest difference of two code lists of equal length."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.size == 0:
        raise AgreeError(f"{transistor.size} transistor codes against {model.size} model codes")
    difference = transistor - model
    return float(np.sqrt(np.mean(difference ** 2))), float(np.max(np.abs(difference)))


def main():
    from model import blocks
    from model.timesar_model import convert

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
        simulate(header, netlist, folder)
        table, instants, codes, _ = conversions(folder, expected=SAMPLES, bench="agree")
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
