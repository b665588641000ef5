# Capacitor ratio tests

import math
from pathlib import Path

import pytest

from analysis import cap_ratio
from analysis.cap_ratio import PLATES, RatioError, capacitances, figures, plates_only, read_currents, worst_coupling

CASES = Path(__file__).parent / "cases"


def ideal_couplings(errors):
    """Totals and couplings of an array of 3 fF units, with relative errors by (side, bit)."""
    total, coupling = {}, {}
    for side in ("p", "n"):
        x, y = f"X{side.upper()}", f"Y{side.upper()}"
        dac = 0.0
        for bit in range(10):
            value = 3.0 * cap_ratio.weight(bit) * (1 + errors.get((side, bit), 0.0))
            coupling[(x, cap_ratio.bottom_plate(side, bit))] = value
            dac += value
        coupling[(x, y)] = coupling[(y, x)] = 2000.0
        total[x] = dac + 2000.0 + 40.0
        total[y] = 2000.0 + 10.0
    return total, coupling


def test_ideal_array_reads_back_through_ngspice(tmp_path):
    output = cap_ratio.simulate(CASES / "cap_header.spice", CASES / "cap_ideal.spice", tmp_path)
    found, worst = figures(*capacitances(read_currents(output)))
    print("worst", worst, found["worst_err_lsb"])

    # Bit 5 of the p side is 1 % high against 1536.48 fF / 512 a unit
    assert found["cp5_ff"] == pytest.approx(48.48, abs=1e-3)
    assert found["errp5_lsb"] == pytest.approx(0.15495, abs=1e-4)
    assert found["errp5_pct"] == pytest.approx(0.96875, abs=1e-3)
    assert found["errp9_lsb"] == pytest.approx(-0.07998, abs=1e-4)

    # Bit 8 of the n side is 0.2 % low, the worst of both sides
    assert found["errn8_lsb"] == pytest.approx(-0.19210, abs=1e-4)
    assert worst == "n8"
    assert found["worst_err_lsb"] == pytest.approx(0.19210, abs=1e-4)

    # Cs, CX, CY and g = 1536.48 * 2000 / (1576.48 * 2010 + 2000 * 10)
    assert found["cs_p_ff"] == pytest.approx(2000.0, abs=0.01)
    assert found["cx_p_ff"] == pytest.approx(40.0, abs=0.01)
    assert found["cy_n_ff"] == pytest.approx(10.0, abs=0.01)
    assert found["g_p"] == pytest.approx(0.963696, abs=1e-6)
    assert found["g"] == pytest.approx(0.963671, abs=1e-6)


@pytest.mark.parametrize("errors, bit, value", [
    ({("p", 3): 0.02, ("n", 7): -0.004}, "n7", 0.2241),
    ({("n", 3): 0.02, ("p", 7): -0.004}, "p7", 0.2241),
    ({("p", 3): -0.09, ("n", 7): 0.004}, "p3", 0.3574),
    ({("n", 3): -0.09, ("p", 7): 0.004}, "n3", 0.3574),
])
def test_worst_bit_in_either_order(errors, bit, value):
    found, worst = figures(*ideal_couplings(errors))
    print(bit, found["worst_err_lsb"])
    assert worst == bit
    assert found["worst_err_lsb"] == pytest.approx(value, abs=1e-3)


def test_weights_are_binary_with_bit_zero_one_unit():
    assert [cap_ratio.weight(bit) for bit in range(10)] == [1, 1, 2, 4, 8, 16, 32, 64, 128, 256]
    assert sum(cap_ratio.weight(bit) for bit in range(10)) == cap_ratio.UNITS


def test_garbled_current_fails():
    with pytest.raises(RatioError, match="garbled"):
        read_currents((CASES / "cap_currents_garbled.txt").read_text())


def test_missing_current_fails():
    text = (CASES / "cap_currents_garbled.txt").read_text().splitlines()[0]
    with pytest.raises(RatioError, match="no current for"):
        read_currents(text)


def test_net_without_capacitance_fails():
    total, coupling = ideal_couplings({})
    total["YN"] = 0.0
    currents = {(drive, drive): -total[drive] * 2 * math.pi * cap_ratio.FREQUENCY * 1e-15 for drive in cap_ratio.DRIVES}
    for drive in cap_ratio.DRIVES:
        for port in cap_ratio.PORTS:
            if port != drive:
                currents[(drive, port)] = coupling.get((drive, port), 0.0) * 2 * math.pi * cap_ratio.FREQUENCY * 1e-15
    with pytest.raises(RatioError, match="YN has no capacitance"):
        capacitances(currents)


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "cap_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cap_ratio.main() != 0
    assert "worst_err_lsb" not in capsys.readouterr().out


def test_wiring_reads_back_through_ngspice(tmp_path):
    wires, worst = cap_ratio.measure_wiring(CASES / "cap_header_mim.spice", CASES / "cap_wiring.spice", tmp_path)
    print({plate: round(value, 4) for plate, value in wires.items()}, worst)

    # Every wiring element of the case, its own MIMs to X taken out
    expected = dict.fromkeys(PLATES, 0.0)
    expected.update(BP4=6.5, BP5=1.5, BP2=0.25, BN2=0.25, BP9=2.0, DN=0.75, B0P=0.4, BN9=0.4, BN7=3.0)
    for plate, value in expected.items():
        assert wires[plate] == pytest.approx(value, abs=1e-3), plate

    # BP4 to BP5 is the largest coupling between plates, named in port order
    assert worst[0] == pytest.approx(1.5, abs=1e-3)
    assert worst[1:] == ("BP5", "BP4")


def plate_couplings(pairs):
    """Couplings between bottom plates in fF, zero but for the given pairs, in both directions."""
    coupling = {(first, second): 0.0 for first in PLATES for second in cap_ratio.PORTS if second != first}
    for (first, second), value in pairs.items():
        coupling[(first, second)] = coupling[(second, first)] = value
    return coupling


@pytest.mark.parametrize("pairs, expected", [
    ({("BP9", "BP8"): 1.2, ("BN3", "BN2"): 1.4}, (1.4, "BN3", "BN2")),
    ({("BP9", "BP8"): 1.4, ("BN3", "BN2"): 1.2}, (1.4, "BP9", "BP8")),
    ({("DN", "BP1"): 0.3, ("BN1", "B0P"): 0.2}, (0.3, "BP1", "DN")),
])
def test_worst_plate_coupling_in_either_order(pairs, expected):
    worst = worst_coupling(plate_couplings(pairs))
    print(worst)
    assert worst[0] == pytest.approx(expected[0])
    assert worst[1:] == expected[1:]


def test_plates_only_drops_wiring_and_its_continuations():
    text = "* case\n.subckt cap_array XP BP9\nX1 XP BP9 cap_cmim w=1u\n+ l=2u\nCw1 BP9 0\n+ 3f\ncw2 XP 0 1f\n.ends cap_array\n"
    kept = plates_only(text)
    print(kept)
    assert "X1 XP BP9 cap_cmim w=1u\n+ l=2u" in kept
    assert "Cw1" not in kept and "3f" not in kept and "cw2" not in kept


def test_netlist_without_mim_fails():
    with pytest.raises(RatioError, match="no cap_cmim device"):
        plates_only((CASES / "cap_ideal.spice").read_text())


def test_missing_plate_current_fails():
    lines = [f"current_{plate.lower()}_{port.lower()} = 1e-9" for plate in PLATES for port in cap_ratio.PORTS]
    with pytest.raises(RatioError, match="no current for DN/VSS"):
        read_currents("\n".join(lines[:-1]), PLATES)


def test_array_without_mim_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "cap_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "cap_ideal.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cap_ratio.main() != 0
    output = capsys.readouterr().out
    assert "worst_err_lsb" not in output and "wire_bp9_ff" not in output
