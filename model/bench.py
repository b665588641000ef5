# Model bench at one corner

import os
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from analysis.cap_ratio import RatioError
from model import blocks, spectrum
from model.timesar_model import BITS, SAMPLE_RATE, ParameterError, simulate

SEEDS = list(range(1, 21))
RECORD_LENGTH = 65536
OVERSAMPLING = 16
AMPLITUDE_DBFS = -1.0
SIGNAL_KHZ = 6.0


def figures_of(parameters, found):
    """The parameters as printed figures, each in its usual unit."""
    gain = parameters.gain
    steps = parameters.bit_steps
    lsb = parameters.lsb
    ktc_sample, ktc_transfer = parameters.ktc_noise
    white = parameters.noise_density / np.sqrt(2 * parameters.integration_time)
    total = parameters.comparator_noise(RECORD_LENGTH)
    result = {
        "fs_v": abs(found["step_yp_9"] - found["step_yn_9"]),
        "model_fs_v": parameters.full_scale,
        "g": parameters.full_scale / parameters.vref,
        "g_p": gain[0],
        "g_n": gain[1],
    }
    for index, side in enumerate(("p", "n")):
        result[f"cs_{side}_ff"] = parameters.cs[index] * 1e15
        result[f"cx_{side}_ff"] = parameters.cx[index] * 1e15
        result[f"cy_{side}_ff"] = parameters.cy[index] * 1e15
    for bit in range(BITS - 2, -1, -1):
        result[f"err{bit}_lsb"] = steps[bit] / lsb - 2**bit
    result |= {
        "vcm_v": parameters.vcm,
        "aperture_ns": parameters.aperture * 1e9,
        "unit_sigma_pct": 100 * found["unit_sigma"],
        "vos_mv": parameters.offset * 1e3,
        "leak_low_na": found["leak_low_na"],
        "leak_high_na": found["leak_high_na"],
        "ktc_sample_uv": ktc_sample * 1e6,
        "ktc_transfer_uv": ktc_transfer * 1e6,
        "comp_density_nv": parameters.noise_density * 1e9,
        "comp_flicker_1khz_nv": np.sqrt(parameters.flicker / 1e3) * 1e9,
        "comp_tint_ns": parameters.integration_time * 1e9,
        "comp_handover_v": found["handover_v"],
        "comp_white_mv": white * 1e3,
        "comp_flicker_mv": np.sqrt(max(total**2 - white**2, 0.0)) * 1e3,
        "comp_noise_mv": total * 1e3,
    }
    return result


def run_model(parameters):
    """SNDR and SFDR of every seed on a -1 dBFS sine, with noise, mismatch and shaping."""
    signal_bin = spectrum.coherent_bin(RECORD_LENGTH, round(SIGNAL_KHZ * 1e3 * RECORD_LENGTH / SAMPLE_RATE))
    amplitude = 10 ** (AMPLITUDE_DBFS / 20) * parameters.full_scale
    vin = spectrum.sine(RECORD_LENGTH, signal_bin, amplitude)
    blocks.progress(f"converting {RECORD_LENGTH} samples of a {AMPLITUDE_DBFS:g} dBFS sine for seeds {SEEDS[0]} to {SEEDS[-1]}")
    result = simulate(vin, parameters, SEEDS)
    residue = result.residue / parameters.lsb
    found = [spectrum.in_band(codes, signal_bin, OVERSAMPLING) for codes in result.dout]
    sndr_seed, sndr = spectrum.worst([item["sndr_db"] for item in found])
    sfdr_seed, sfdr = spectrum.worst([item["sfdr_db"] for item in found])
    _, floor = spectrum.worst([item["floor_db"] for item in found])

    # Repeat without the flicker noise, whose bins near DC can hide the spurs
    blocks.progress("converting again with the comparator's flicker noise left out")
    quiet = simulate(vin, replace(parameters, flicker=0.0), SEEDS)
    _, quiet_sfdr = spectrum.worst([spectrum.in_band(codes, signal_bin, OVERSAMPLING)["sfdr_db"] for codes in quiet.dout])

    return {
        "seeds": len(SEEDS),
        "record_length": RECORD_LENGTH,
        "signal_khz": signal_bin * SAMPLE_RATE / RECORD_LENGTH / 1e3,
        "amplitude_dbfs": AMPLITUDE_DBFS,
        "residue_min_lsb": float(residue.min()),
        "residue_max_lsb": float(residue.max()),
        "x_min_v": float(result.x_low.min()),
        "x_max_v": float(result.x_high.max()),
        "sndr_db": sndr,
        "sndr_seed": SEEDS[sndr_seed],
        "sndr_median_db": float(np.median([item["sndr_db"] for item in found])),
        "sfdr_db": sfdr,
        "sfdr_seed": SEEDS[sfdr_seed],
        "sfdr_spur_khz": found[sfdr_seed]["spur_bin"] * SAMPLE_RATE / RECORD_LENGTH / 1e3,
        "floor_db": floor,
        "sfdr_no_flicker_db": quiet_sfdr,
    }


def main():
    began = time.monotonic()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = blocks.Corner.from_environment()
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    except blocks.BlockError as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 2

    # Run the blocks at this corner
    try:
        found = blocks.measure_all(header, netlist, folder)
        parameters = blocks.parameters_from(found, corner)
        printed = figures_of(parameters, found)
    except (blocks.BlockError, RatioError, ParameterError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    parameters.save(folder / "model_parameters.json")
    simulated = time.monotonic()

    # Convert with the model
    printed |= run_model(parameters)
    printed["block_s"] = simulated - began
    printed["model_s"] = time.monotonic() - simulated
    printed["total_s"] = time.monotonic() - began

    print(f"note: corner {corner.name}, figures of the model with parameters from block runs at this corner")
    print("note: comparator noise is an estimate from .noise on the first stage in its integrating state, filtered by its integration time")
    print("note: comp_noise_mv, sndr_db and sfdr_db rest on that estimate, and the latch's own noise is left out")
    print(f"note: sndr_db and sfdr_db are the worst of {len(SEEDS)} mismatch seeds, each a record of {RECORD_LENGTH} conversions")
    print("note: floor_db is the median in-band bin below the tone, and sfdr_no_flicker_db the SFDR with the flicker noise left out")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
