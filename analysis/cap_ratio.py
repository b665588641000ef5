# Capacitor ratios and wiring of the extracted array

import math
import os
import re
import subprocess
import sys
from pathlib import Path

PORTS = ["XP", "XN", "YP", "YN"] + [f"BP{bit}" for bit in range(9, 0, -1)] + [f"BN{bit}" for bit in range(9, 0, -1)] + ["B0P", "DN", "VSS"]
DRIVES = ["XP", "XN", "YP", "YN"]
FREQUENCY = 1e6
BITS = list(range(9, -1, -1))
UNITS = 512
MIM_MODEL = "cap_cmim"


class RatioError(ValueError):
    pass


def weight(bit):
    return 2 ** (bit - 1) if bit else 1


def bottom_plate(side, bit):
    if bit == 0:
        return "B0P" if side == "p" else "DN"
    return f"B{side.upper()}{bit}"


PLATES = [bottom_plate(side, bit) for side in ("p", "n") for bit in BITS]


def top_plate(plate):
    return "XP" if plate.startswith("BP") or plate == "B0P" else "XN"


def deck(header, netlist, drives=DRIVES):
    """An AC deck that drives each net of drives in turn with every other port at AC ground."""
    lines = ["* cap_array ratio bench", f".include {header}", f".include {netlist}", ""]
    lines.append("Xarray " + " ".join(PORTS) + " cap_array")
    lines += [f"V{port} {port} 0 dc 0 ac 0" for port in PORTS]
    lines += ["", ".control", "set num_threads=1", "set numdgt=12"]
    for drive in drives:
        lines += [f"alter @V{other}[acmag] = {1 if other == drive else 0}" for other in drives]
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for port in PORTS:
            name = f"current_{drive}_{port}".lower()
            lines += [f"let {name} = imag(i(V{port}))", f"print {name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_currents(text, drives=DRIVES):
    """Return {(drive, port): imaginary current in A} from the printed vectors of the deck."""
    names = {port.lower(): port for port in PORTS}
    currents = {}
    for line in text.splitlines():
        if not line.startswith("current_"):
            continue
        found = re.fullmatch(r"current_([a-z0-9]+)_([a-z0-9]+) = (\S+)", line.strip())
        if not found or found[1] not in names or found[2] not in names:
            raise RatioError(f"garbled current line: {line!r}")
        try:
            value = float(found[3])
        except ValueError:
            raise RatioError(f"garbled current line: {line!r}") from None
        if not math.isfinite(value):
            raise RatioError(f"current is not finite: {line!r}")
        currents[(names[found[1]], names[found[2]])] = value
    missing = [f"{drive}/{port}" for drive in drives for port in PORTS if (drive, port) not in currents]
    if missing:
        raise RatioError(f"no current for {', '.join(missing[:5])}" + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return currents


def capacitances(currents, drives=DRIVES):
    """Return the total capacitance of each driven net and its coupling to every port, in fF."""
    omega = 2 * math.pi * FREQUENCY
    total = {drive: -currents[(drive, drive)] / omega * 1e15 for drive in drives}
    coupling = {(drive, port): currents[(drive, port)] / omega * 1e15 for drive in drives for port in PORTS if port != drive}
    for drive in drives:
        if total[drive] <= 0:
            raise RatioError(f"{drive} has no capacitance ({total[drive]:.3g} fF)")
    return total, coupling


def figures(total, coupling):
    """Bit capacitances, ratio errors, Cs, CX, CY and g of both sides."""
    found = {}
    worst = None
    for side in ("p", "n"):
        x, y = f"X{side.upper()}", f"Y{side.upper()}"
        bits = {bit: coupling[(x, bottom_plate(side, bit))] for bit in BITS}
        dac = sum(bits.values())
        unit = dac / UNITS
        for bit, value in bits.items():
            error = value / (weight(bit) * unit) - 1
            lsb = value / unit - weight(bit)
            found[f"c{side}{bit}_ff"] = value
            found[f"err{side}{bit}_pct"] = 100 * error
            found[f"err{side}{bit}_lsb"] = lsb
            if worst is None or abs(lsb) > abs(worst[1]):
                worst = (f"{side}{bit}", lsb, 100 * error)
        cs = coupling[(x, y)]
        cx = total[x] - dac - cs
        cy = total[y] - coupling[(y, x)]
        found[f"cdac_{side}_ff"] = dac
        found[f"cs_{side}_ff"] = cs
        found[f"cs_dac_{side}"] = cs / dac
        found[f"cx_{side}_ff"] = cx
        found[f"cy_{side}_ff"] = cy
        found[f"g_{side}"] = dac * cs / ((dac + cx) * (cs + cy) + cs * cy)
    found["worst_err_lsb"] = abs(worst[1])
    found["worst_err_pct"] = max(abs(found[f"err{side}{bit}_pct"]) for side in ("p", "n") for bit in BITS)
    found["cx_ff"] = max(found["cx_p_ff"], found["cx_n_ff"])
    found["cy_ff"] = max(found["cy_p_ff"], found["cy_n_ff"])
    found["g"] = min(found["g_p"], found["g_n"])
    return found, worst[0]


def plates_only(text):
    """Keep a netlist's MIM devices and drop its capacitor elements, which are the wiring."""
    kept, dropping, devices = [], False, 0
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = stripped[:1] in ("C", "c")
        if dropping:
            continue
        if stripped[:1] in ("X", "x") and MIM_MODEL in stripped.split():
            devices += 1
        kept.append(line)
    if not devices:
        raise RatioError(f"no {MIM_MODEL} device in the netlist")
    return "\n".join(kept) + "\n"


def wiring(wire_total, plate_coupling):
    """Wiring of each bottom plate (its total less its MIMs to X) and the largest coupling between two plates, in fF."""
    wires = {}
    for plate in PLATES:
        mim = plate_coupling[(top_plate(plate), plate)]
        if mim <= 0:
            raise RatioError(f"{plate} has no MIM to {top_plate(plate)} ({mim:.3g} fF)")
        wires[plate] = wire_total[plate] - mim
    return wires


def worst_coupling(coupling):
    """The largest coupling between two different bottom plates, as (fF, first, second) in port order."""
    worst = None
    for index, first in enumerate(PLATES):
        for second in PLATES[index + 1:]:
            value = (coupling[(first, second)] + coupling[(second, first)]) / 2
            if worst is None or value > worst[0]:
                worst = (value,) + tuple(sorted((first, second), key=PORTS.index))
    return worst


def report(found, worst_bit, wires=None, worst_pair=None):
    lines = []
    for side in ("p", "n"):
        for bit in BITS:
            lines.append(f"c{side}{bit}_ff = {found[f'c{side}{bit}_ff']:.4f}")
            lines.append(f"err{side}{bit}_pct = {found[f'err{side}{bit}_pct']:.4f}")
            lines.append(f"err{side}{bit}_lsb = {found[f'err{side}{bit}_lsb']:.4f}")
        for name in ("cdac", "cs", "cx", "cy"):
            lines.append(f"{name}_{side}_ff = {found[f'{name}_{side}_ff']:.3f}")
        lines.append(f"cs_dac_{side} = {found[f'cs_dac_{side}']:.5f}")
        lines.append(f"g_{side} = {found[f'g_{side}']:.5f}")
    for name in ("worst_err_lsb", "worst_err_pct", "cx_ff", "cy_ff", "g"):
        lines.append(f"{name} = {found[name]:.5f}")
    lines.append(f"* worst bit: {worst_bit}")
    if wires is not None:
        for plate in PLATES:
            lines.append(f"wire_{plate.lower()}_ff = {wires[plate]:.3f}")
        value, first, second = worst_pair
        lines.append(f"worst_plate_coupling_ff = {value:.3f}")
        lines.append(f"* worst plate coupling: {first}-{second}")
    return "\n".join(lines)


def simulate(header, netlist, folder, drives=DRIVES, name="cap_ratio"):
    """Run the deck in its own folder and return ngspice's output."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck(header, netlist, drives))
    print(f"cap_ratio: simulating {path}", file=sys.stderr)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RatioError(f"ngspice exited with {run.returncode}; see {log}")
    if re.search(r"^\s*(Error|error):", run.stdout + run.stderr, re.MULTILINE):
        raise RatioError(f"ngspice reported an error; see {log}")
    return run.stdout


def measure_wiring(header, netlist, folder):
    """Drive each bottom plate of the netlist, then each X of its MIMs alone, and return the wiring and worst coupling."""
    plates = Path(folder) / "cap_plates.spice"
    try:
        plates.write_text(plates_only(Path(netlist).read_text()))
    except OSError as failure:
        raise RatioError(f"cannot read the netlist: {failure}") from None
    total, coupling = capacitances(read_currents(simulate(header, netlist, folder, PLATES, "cap_wiring"), PLATES), PLATES)
    _, plate_coupling = capacitances(read_currents(simulate(header, plates, folder, DRIVES[:2], "cap_plates"), DRIVES[:2]), DRIVES[:2])
    return wiring(total, plate_coupling), worst_coupling(coupling)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as missing:
        print(f"cap_ratio: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        output = simulate(header, netlist, folder)
        found, worst_bit = figures(*capacitances(read_currents(output)))
        wires, worst_pair = measure_wiring(header, netlist, folder)
    except RatioError as failure:
        print(f"cap_ratio: {failure}", file=sys.stderr)
        return 1
    print(report(found, worst_bit, wires, worst_pair))
    return 0


if __name__ == "__main__":
    sys.exit(main())
