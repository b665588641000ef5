# Model, spectrum and block-run tests

import json
import math
import os
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from model import bench, blocks, spectrum
from model.timesar_model import BOLTZMANN, CYCLE, ParameterError, Parameters, convert, draw_caps, flicker_sequence, simulate

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
UNIT = 3e-15


def ideal(**changes):
    """An ideal array of 3 fF units with Cs = 2 pF, no noise, leak or offset. Both sides have the same det."""
    dac = [[UNIT * (2 ** (bit - 1) if bit else 1) for bit in range(10)] for _ in range(2)]
    dac[1][0] = 0.0
    values = dict(
        corner="ideal", temperature_c=27.0, vref=1.0, vcm=0.6, aperture=-3e-9, common_mode=0.5,
        cs=[2e-12, 2e-12], cx=[40e-15, 43e-15], cy=[30e-15, 30e-15], dac=dac,
        cells=[[1, 1, 2, 1, 2, 4, 8, 16, 32, 64], [0, 1, 2, 1, 2, 4, 8, 16, 32, 64]],
        cell_sigma=[[0.0073] * 3 + [0.0036] * 7, [0.0] + [0.0073] * 2 + [0.0036] * 7],
        offset=0.0, noise_density=0.0, flicker=0.0, integration_time=4.5e-9,
        leak_x=[-0.15, 1.35], leak_current=[[0.0, 0.0], [0.0, 0.0]],
    )
    values.update(changes)
    return Parameters(**values)


def random_input(parameters, length, share=0.9, seed=7):
    full = parameters.full_scale
    return np.random.default_rng(seed).uniform(-share * full, share * full, length)


# Gain and noise figures
def test_gain_follows_the_charge_equations():
    parameters = ideal()
    cdac, cs, cx, cy = 512 * UNIT, 2e-12, 40e-15, 30e-15
    g = cdac * cs / ((cdac + cx) * (cs + cy) + cs * cy)
    print("g", parameters.gain, "expected", g)
    assert parameters.gain[0] == pytest.approx(g, rel=1e-12)
    assert parameters.full_scale == pytest.approx(g, rel=1e-12)
    assert parameters.bit_steps == pytest.approx(g / 512 * 2.0 ** np.arange(10), rel=1e-12)


def test_ktc_and_decision_noise_figures():
    parameters = ideal(noise_density=20e-9)
    kt = BOLTZMANN * 300.15
    sample, transfer = parameters.ktc_noise
    print("kT/C", sample, transfer)
    assert sample == pytest.approx(math.sqrt(2 * kt / 2.03e-12), rel=1e-9)
    node = 512 * UNIT + 40e-15 + 2e-12 * 30e-15 / 2.03e-12
    det = (2e-12 + 512 * UNIT + 40e-15) * 2.03e-12 - 4e-24
    assert transfer == pytest.approx(math.sqrt(2 * kt * node) * 2e-12 / det, rel=1e-9)
    assert parameters.decision_noise == pytest.approx(20e-9 / math.sqrt(9e-9), rel=1e-12)


def test_ktc_noise_reaches_the_codes():
    # A hot array makes kT/C noise a few LSB, so its spread in the codes can be read
    parameters = ideal(temperature_c=2e6)
    lsb = parameters.lsb
    vin = random_input(parameters, 8192, 0.5)
    spread = np.std(convert(vin, parameters, seed=3, mismatch=False) - convert(vin, parameters, noise=False, mismatch=False))
    expected = math.hypot(*parameters.ktc_noise) / lsb
    print("kT/C spread", spread, "LSB, expected", expected)
    assert 2 < expected < 5
    assert spread == pytest.approx(math.hypot(expected, math.sqrt(1 / 6)), rel=0.05)


def test_flicker_sequence_holds_its_power():
    length, flicker = 4096, 1e-9
    generator = np.random.default_rng(3)
    power = np.mean([np.var(flicker_sequence(generator, length, flicker)) for _ in range(200)])
    expected = flicker * np.sum(1 / np.arange(1, length // 2 + 1))
    print("flicker power", power, "expected", expected)
    assert power == pytest.approx(expected, rel=0.05)


def test_flicker_above_half_rate_is_filtered_by_the_integration():
    parameters = ideal(flicker=1e-9, integration_time=4.5e-9)
    total = parameters.comparator_noise(65536) ** 2
    slow = 1e-9 * math.log(32768)
    fast = total - slow
    print("fast flicker", fast)
    # sinc^2 is near 1 up to about 1 / (4 T), so the fast part is close to K ln(1 / (4 T) / 500 kHz)
    assert 1e-9 * math.log(1 / (8 * 4.5e-9) / 5e5) < fast < 1e-9 * math.log(1 / (2 * 4.5e-9) / 5e5)


# Ideal conversion
def test_ideal_converter_is_a_floor_quantiser_with_10_bit_sndr():
    parameters = ideal()
    length = 16384
    signal_bin = spectrum.coherent_bin(length, 97)
    vin = spectrum.sine(length, signal_bin, 10 ** (-1 / 20) * parameters.full_scale, 0.3)
    codes = convert(vin, parameters, noise=False, mismatch=False)
    assert codes.dtype.kind == "i" and codes.shape == (length,)
    assert np.array_equal(codes, np.floor(vin / parameters.lsb))
    sndr = spectrum.in_band(codes, signal_bin, 16)["sndr_db"]
    print("ideal SNDR", sndr)
    # 6.02 * 10 + 1.76 - 1 + 10 log10(16) = 73.0 dB, within 1.5 dB for a deterministic sine
    assert sndr == pytest.approx(73.0, abs=1.5)


def test_full_scale_near_nyquist_stays_in_the_search_range():
    parameters = ideal()
    length = 4096
    vin = spectrum.sine(length, spectrum.coherent_bin(length, 2041), 0.999 * parameters.full_scale)
    result = simulate(vin, parameters, [0], noise=False, mismatch=False)
    residue = result.residue[0] / parameters.lsb
    print("residue", residue.min(), residue.max(), "codes", result.dout.min(), result.dout.max())
    assert residue.min() >= -1e-9 and residue.max() < 1
    assert np.array_equal(result.dout[0], np.floor(vin / parameters.lsb))
    assert result.dout.min() == -512 and result.dout.max() == 511
    assert np.array_equal(result.compensation[0], (vin <= 0).astype(int))


def test_full_scale_near_nyquist_with_noise_and_mismatch():
    parameters = ideal(noise_density=20e-9, flicker=7e-10)
    length = 4096
    vin = spectrum.sine(length, spectrum.coherent_bin(length, 2041), 0.99 * parameters.full_scale)
    result = simulate(vin, parameters, [1, 2, 3])
    residue = result.residue / parameters.lsb
    error = result.dout - vin / parameters.lsb
    print("residue", residue.min(), residue.max(), "error", error.min(), error.max())
    assert residue.min() > -1 and residue.max() < 2
    assert np.all(np.abs(error) < 4)


def test_offset_and_leak_move_the_codes_the_right_way():
    parameters = ideal()
    lsb = parameters.lsb
    vin = random_input(parameters, 4096, 0.5)
    reference = convert(vin, parameters, noise=False, mismatch=False)

    # A trip point 5 LSB high reads every input 5 LSB low
    shifted = convert(vin, ideal(offset=5 * lsb), noise=False, mismatch=False)
    print("offset shift", np.mean(shifted - reference))
    assert np.mean(shifted - reference) == pytest.approx(-5, abs=0.1)

    # Current into X_p alone raises Y_p by ay * I * T a cycle, and the last decision sees eleven cycles
    cs, cx, cy, dac, det = parameters.front_end()
    current = 0.1 * lsb * det[0] / (cs[0] * CYCLE)
    leaky = ideal(leak_current=[[current, current], [0.0, 0.0]])
    moved = np.mean(convert(vin, leaky, noise=False, mismatch=False) - reference)
    print("leak shift", moved)
    assert 0.9 < moved < 1.2


# Mismatch and its shaping
def test_mismatch_draws_follow_the_cell_statistics():
    parameters = ideal()
    caps = draw_caps(parameters, range(2000), True)
    relative = caps[0, 9] / (256 * UNIT) - 1
    small = caps[1, 2] / (2 * UNIT) - 1
    print("bit 9 sigma", relative.std(), "bit 2 sigma", small.std())
    assert relative.std() == pytest.approx(0.0036 / 8, rel=0.1)
    assert small.std() == pytest.approx(0.0073 / math.sqrt(2), rel=0.1)
    assert np.all(caps[1, 0] == 0)
    assert np.array_equal(draw_caps(parameters, [5], True)[..., 0], caps[..., 5])


def test_seeds_are_independent_of_the_batch():
    parameters = ideal(noise_density=20e-9, flicker=7e-10)
    vin = random_input(parameters, 600)
    together = simulate(vin, parameters, [3, 5]).dout
    alone = convert(vin, parameters, seed=5)
    assert np.array_equal(together[1], alone)
    assert not np.array_equal(together[0], together[1])
    assert np.array_equal(convert(vin, parameters, seed=1, noise=False, mismatch=False),
                          convert(vin, parameters, seed=9, noise=False, mismatch=False))


def mismatch_error(shaping):
    """DOUT less the input and the residue, with bit 6 2 % wide on both sides: only bit 6's error is left."""
    dac = ideal().dac
    for side in range(2):
        dac[side][6] *= 1.02
    parameters = ideal(dac=dac)
    vin = random_input(parameters, 16384)
    result = simulate(vin, parameters, [0], noise=False, mismatch=False, shaping=shaping)
    lsb = parameters.lsb
    return result.dout[0] - vin / lsb + result.residue[0] / lsb


def slope_db_per_decade(error):
    frequency, density = signal.welch(error, fs=1.0, nperseg=2048)
    used = (frequency >= 1 / 500) & (frequency <= 1 / 20)
    return np.polyfit(np.log10(frequency[used]), 10 * np.log10(density[used]), 1)[0]


def test_single_mismatched_bit_is_first_order_shaped():
    error = mismatch_error(True)
    delta = 64 * 0.02
    slope = slope_db_per_decade(error)
    print("shaped slope", slope, "dB a decade")
    assert slope == pytest.approx(20, abs=2)

    # The error is the first difference of -delta * b6, so its sum never leaves 0 and -delta
    running = np.cumsum(error)
    assert np.all(np.isclose(running, 0, atol=1e-6) | np.isclose(running, -delta, atol=1e-6))
    assert np.any(np.isclose(error, delta, atol=1e-6)) and np.any(np.isclose(error, -delta, atol=1e-6))


def test_single_mismatched_bit_is_flat_without_shaping():
    error = mismatch_error(False)
    delta = 64 * 0.02
    slope = slope_db_per_decade(error)
    print("unshaped slope", slope, "dB a decade")
    assert slope == pytest.approx(0, abs=2)

    # A wide bit reads the input low by delta whenever it is set
    assert np.all(np.isclose(error, 0, atol=1e-6) | np.isclose(error, -delta, atol=1e-6))
    assert 0.3 < np.mean(np.isclose(error, -delta, atol=1e-6)) < 0.7


def test_shaping_lifts_in_band_sndr_over_mismatch_seeds():
    parameters = ideal(cell_sigma=[[0.05] * 10, [0.0] + [0.05] * 9])
    length = 8192
    signal_bin = spectrum.coherent_bin(length, 49)
    vin = spectrum.sine(length, signal_bin, 10 ** (-1 / 20) * parameters.full_scale)
    shaped = [spectrum.in_band(codes, signal_bin, 16)["sndr_db"] for codes in simulate(vin, parameters, [1, 2, 3], noise=False).dout]
    flat = [spectrum.in_band(codes, signal_bin, 16)["sndr_db"] for codes in simulate(vin, parameters, [1, 2, 3], noise=False, shaping=False).dout]
    print("shaped", shaped, "flat", flat)
    assert min(shaped) > max(flat) + 6


# Parameter files
def test_parameters_round_trip(tmp_path):
    parameters = ideal(offset=1e-3, noise_density=2e-8)
    parameters.save(tmp_path / "parameters.json")
    loaded = Parameters.load(tmp_path / "parameters.json")
    assert loaded == parameters


@pytest.mark.parametrize("name, words", [
    ("model_garbled.json", "not JSON"),
    ("model_incomplete.json", "lacks offset"),
    ("model_unsorted_leak.json", "leak_x"),
    ("model_short_dac.json", "dac"),
    ("model_absent.json", "cannot read"),
])
def test_bad_parameter_file_fails(name, words):
    with pytest.raises(ParameterError, match=words):
        Parameters.load(CASES / name)


def test_unknown_and_wrong_values_fail(tmp_path):
    data = json.loads(json.dumps(ideal().__dict__))
    data["gain"] = 1.0
    (tmp_path / "extra.json").write_text(json.dumps(data))
    with pytest.raises(ParameterError, match="unknown keys gain"):
        Parameters.load(tmp_path / "extra.json")
    with pytest.raises(ParameterError, match="vref"):
        ideal(vref=-1.0)
    with pytest.raises(ParameterError, match="cs"):
        ideal(cs=[2e-12, float("nan")])


# Spectrum
def test_spectrum_reads_a_known_sine_and_noise():
    length, oversampling, amplitude, sigma = 65536, 16, 400.0, 0.5
    signal_bin = spectrum.coherent_bin(length, 389)
    record = spectrum.sine(length, signal_bin, amplitude) + np.random.default_rng(2).normal(0, sigma, length)
    found = spectrum.in_band(record, signal_bin, oversampling)
    expected = 10 * math.log10(amplitude**2 / 2 / (sigma**2 / oversampling))
    print(found, "expected SNDR", expected)
    assert found["sndr_db"] == pytest.approx(expected, abs=0.3)

    # The median of exponentially spread bins is ln 2 of their mean, sigma^2 sum(w^2) under the window
    window = signal.windows.blackmanharris(length, sym=False)
    floor = 10 * math.log10((amplitude * window.sum() / 2) ** 2 / (math.log(2) * sigma**2 * np.sum(window**2)))
    assert found["floor_db"] == pytest.approx(floor, abs=0.3)


@pytest.mark.parametrize("second, third, worst_bin", [(1e-4, 3e-5, 2 * 389), (3e-5, 1e-4, 3 * 389)])
def test_sfdr_takes_the_larger_harmonic_in_either_order(second, third, worst_bin):
    length = 65536
    signal_bin = 389
    record = spectrum.sine(length, signal_bin, 1.0) + spectrum.sine(length, 2 * signal_bin, second) + spectrum.sine(length, 3 * signal_bin, third)
    found = spectrum.in_band(record, signal_bin, 16)
    print(found)
    assert found["sfdr_db"] == pytest.approx(80.0, abs=0.05)
    assert found["spur_bin"] == worst_bin


def test_harmonic_beyond_the_band_is_left_out():
    length = 65536
    record = spectrum.sine(length, 389, 1.0) + spectrum.sine(length, 6 * 389, 1e-2) + np.random.default_rng(4).normal(0, 1e-6, length)
    assert spectrum.in_band(record, 389, 16)["sfdr_db"] > 100


@pytest.mark.parametrize("values, index", [([70.2, 68.9, 71.0], 1), ([68.9, 70.2, 71.0], 0), ([71.0, 70.2, 68.9], 2)])
def test_worst_seed_in_any_order(values, index):
    assert spectrum.worst(values) == (index, 68.9)


def test_bad_records_fail():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.in_band(np.full(4096, np.nan), 31, 16)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.in_band(spectrum.sine(4096, 31, 1.0), 200, 16)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.in_band(np.zeros(4096), 31, 16)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.worst([])
    assert spectrum.coherent_bin(65536, 392) == 391


# Block-run readers
def test_values_are_read_by_name():
    text = "noise: timing\ntint_ns = 4.4930300000e+00\nhandover_v = 7.4462350000e-01\nother = 3\n"
    assert blocks.read_values(text, ["tint_ns", "handover_v"]) == {"tint_ns": 4.49303, "handover_v": 0.7446235}
    with pytest.raises(blocks.BlockError, match="no value for vos_mv"):
        blocks.read_values(text, ["vos_mv"])
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.read_values("vos_mv = abc\n", ["vos_mv"])
    with pytest.raises(blocks.BlockError, match="twice"):
        blocks.read_values("vos_mv = 1\nvos_mv = 2\n", ["vos_mv"])
    with pytest.raises(blocks.BlockError, match="finite"):
        blocks.read_values("vos_mv = nan\n", ["vos_mv"])


def test_garbled_table_fails():
    with pytest.raises(blocks.BlockError, match="not numbers or not of equal length"):
        blocks.read_table(CASES / "model_table_garbled.txt", 3)
    with pytest.raises(blocks.BlockError, match="cannot read"):
        blocks.read_table(CASES / "model_absent.txt", 3)


def test_noise_fit_recovers_white_and_flicker():
    frequency = np.logspace(1, 10, 181)
    density = 4e-16 + 7e-10 / frequency
    white, flicker = blocks.fit_noise(frequency, density, 4.5e-9)
    assert white == pytest.approx(4e-16, rel=1e-3)
    assert flicker == pytest.approx(7e-10, rel=1e-3)
    bumped = density * (1 + (np.abs(np.log10(frequency) - 6) < 0.3))
    with pytest.raises(blocks.BlockError, match="departs"):
        blocks.fit_noise(frequency, bumped, 4.5e-9)


def steps_of(parameters):
    """Front-end figures that an analog top with these capacitances would give."""
    cs, cx, cy, dac, det = parameters.front_end()
    figures = {"swing_v": 1.0}
    for index, (side, sense) in enumerate((("p", -1.0), ("n", 1.0))):
        figures[f"array_cs_{side}_ff"] = cs[index] * 1e15
        for bit in range(10):
            figures[f"array_c{side}{bit}_ff"] = dac[index, bit] * 1e15 if dac[index, bit] else 3.0
            figures[f"step_y{side}_{bit}"] = sense * cs[index] * dac[index, bit] / det[index]
            figures[f"step_x{side}_{bit}"] = sense * (cs[index] + cy[index]) * dac[index, bit] / det[index]
    return figures


def test_front_end_capacitances_come_back_from_the_steps():
    parameters = ideal(cx=[37e-15, 45e-15], cy=[33e-15, 31e-15])
    caps = blocks.front_end_capacitances(steps_of(parameters))
    assert caps["cs"] == pytest.approx([2e-12, 2e-12], rel=1e-9)
    assert caps["cx"] == pytest.approx([37e-15, 45e-15], rel=1e-6)
    assert caps["cy"] == pytest.approx([33e-15, 31e-15], rel=1e-6)
    assert caps["dac"][0] == pytest.approx(parameters.dac[0], rel=1e-9)


def test_front_end_with_a_reversed_side_fails():
    figures = steps_of(ideal())
    for bit in range(10):
        figures[f"step_yn_{bit}"] *= -1
    with pytest.raises(blocks.BlockError, match="wrong way"):
        blocks.front_end_capacitances(figures)


def test_array_cells_are_counted_from_the_schematic():
    cells = blocks.array_cells(ROOT / "cells" / "cap_array.spice")
    assert len(cells[("p", 9)]) == 64 and cells[("p", 9)][0] == pytest.approx(2.775**2)
    assert len(cells[("n", 2)]) == 2 and cells[("n", 2)][0] == pytest.approx(1.14 * 1.625)
    assert len(cells[("p", 0)]) == 1 and ("n", 0) not in cells


def test_parameters_need_every_block_run():
    figures = steps_of(ideal()) | {"vcm_v": 0.6, "unit_sigma": 0.01, "vos_mv": 0.1}
    with pytest.raises(blocks.BlockError, match="tint_ns \\(from measure_noise\\).*leak_x \\(from measure_leakage\\)"):
        blocks.parameters_from(figures, blocks.Corner("tt", 27.0, 1.0))


def test_parameters_from_complete_figures():
    figures = steps_of(ideal()) | {"vcm_v": 0.6, "aperture_ns": -3.0, "unit_sigma": 0.01, "vos_mv": 0.5, "tint_ns": 4.5,
                                   "noise_density": 2e-8, "flicker": 7e-10, "leak_x": [-0.15, 1.35],
                                   "leak_current": [[1e-9, -1e-12], [1e-9, -1e-12]]}
    for side in ("p", "n"):
        for bit in range(10):
            cells = 0 if (side, bit) == ("n", 0) else (1, 1, 2, 1, 2, 4, 8, 16, 32, 64)[bit]
            figures[f"cells_{side}{bit}"] = cells
            figures[f"cell_area_{side}{bit}_um2"] = (1.14 * 1.625 if bit < 3 else 2.775**2) if cells else 0.0
    parameters = blocks.parameters_from(figures, {"name": "tt", "temp": 27, "vref": 1.0})
    assert parameters.offset == pytest.approx(5e-4)
    assert parameters.aperture == pytest.approx(-3e-9)
    assert parameters.integration_time == pytest.approx(4.5e-9)
    assert parameters.cell_sigma[0][9] == pytest.approx(0.01 / 2.775)
    assert parameters.cell_sigma[1][1] == pytest.approx(0.01 / math.sqrt(1.14 * 1.625))
    assert parameters.cells[1][0] == 0 and parameters.cells[0][9] == 64
    assert parameters.full_scale == pytest.approx(ideal().full_scale, rel=1e-9)


def test_netlist_without_array_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt comparator INP INN CLKC OUTP OUTN VDD VSS\n.ends\n")
    with pytest.raises(blocks.BlockError, match="no cap_array"):
        blocks.array_cells(tmp_path / "cells.spice")


def test_kit_mismatch_is_read_from_the_kit(tmp_path):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    (tmp_path / "header.spice").write_text(f".lib {models / 'cornerCAP.lib'} cap_typ\n")
    assert blocks.kit_mismatch(tmp_path / "header.spice") == pytest.approx(0.01)
    (tmp_path / "bare.spice").write_text("* no libraries\n")
    with pytest.raises(blocks.BlockError, match="cornerCAP"):
        blocks.kit_mismatch(tmp_path / "bare.spice")
    (tmp_path / "other.spice").write_text(f".lib {tmp_path / 'cornerCAP.lib'} cap_typ\n")
    with pytest.raises(blocks.BlockError, match="mismatch model"):
        blocks.kit_mismatch(tmp_path / "other.spice")


# The bench itself
def test_bench_without_its_settings_exits(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main() == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_bench_with_a_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "cap_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "cap_ideal.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    assert bench.main() == 1
    assert "front_end" in capsys.readouterr().err
