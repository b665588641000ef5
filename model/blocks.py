# Block runs that set the model's parameters

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from analysis import cap_ratio
from model.timesar_model import BITS, Parameters

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent
TOP_LEVELS = (ROOT / "cells" / "timesar_channel.spice", ROOT / "cells" / "timesar_analog.spice")

# Input common mode of the decks and of the converter
COMMON_MODE = 0.5

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such vector|Unable to open|is not a valid", re.MULTILINE)
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class BlockError(ValueError):
    pass


@dataclass
class Corner:
    name: str
    temp: float
    vref: float

    @classmethod
    def from_environment(cls, name=None):
        """The corner that signoff describes in SIGNOFF_CORNER, SIGNOFF_TEMP and SIGNOFF_VREF."""
        try:
            return cls(name or os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VREF"]))
        except KeyError as missing:
            raise BlockError(f"{missing.args[0]} is not set") from None
        except ValueError as failure:
            raise BlockError(f"unreadable corner setting: {failure}") from None


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# Run one deck
def run_text(name, text, folder):
    """Run a whole deck in folder/NAME and return ngspice's output; any error fails."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    progress(f"simulating {deck}")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    log = folder / f"{name}.log"
    log.write_text(output)
    if run.returncode != 0:
        raise BlockError(f"ngspice exited with {run.returncode} in {name}; see {log}")
    found = ERRORS.search(output)
    if found:
        raise BlockError(f"ngspice reported '{found.group(0).strip()}' in {name}; see {log}")
    return output


def run_deck(name, header, netlist, folder, includes=()):
    """Run model/NAME.sp behind a wrapper that includes the corner's header and netlist."""
    lines = [f"* model block run {name}", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += [f".include {DECKS / (name + '.sp')}", ".end", ""]
    return run_text(name, "\n".join(lines), folder)


def inlined(text, root=ROOT):
    """Text with $ROOT filled in and the project's own includes inlined.

    ngspice leaves $ROOT unexpanded inside a model's quoted parameters (the
    d_cosim library), so the project's files are read in here, as signoff does
    for a plain deck.
    """
    lines = []
    for line in text.replace("$ROOT", str(root)).splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and Path(fields[1]).is_relative_to(root):
            lines.append(inlined(Path(fields[1]).read_text(), root))
        else:
            lines.append(line)
    return "\n".join(lines)


def bench_deck(text, header, netlist):
    """A plain bench deck with the corner's header and netlist after its title line."""
    title, _, body = text.partition("\n")
    if not title.strip() or not body.strip():
        raise BlockError("the bench deck has no title line or no body")
    return f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n{inlined(body)}\n"


def run_bench(path, header, netlist, folder):
    """Run one of the project's plain bench decks at the corner, in folder/STEM."""
    path = Path(path)
    return run_text(path.stem, bench_deck(path.read_text(), header, netlist), folder)


def read_values(text, names):
    """Take 'name = number' lines from ngspice output; every name must be there exactly once and finite."""
    wanted = {name.lower() for name in names}
    values = {}
    for line in text.splitlines():
        found = VALUE.match(line)
        if not found or found[1].lower() not in wanted:
            continue
        name = found[1].lower()
        try:
            value = float(found[2])
        except ValueError:
            raise BlockError(f"{name} is not a number: {found[2]!r}") from None
        if not math.isfinite(value):
            raise BlockError(f"{name} is not finite")
        if name in values:
            raise BlockError(f"{name} is printed twice")
        values[name] = value
    missing = sorted(wanted - set(values))
    if missing:
        raise BlockError(f"no value for {', '.join(missing)}")
    return values


def read_table(path, columns):
    """Read a wrdata file of rows of numbers with the given number of columns."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as failure:
        raise BlockError(f"cannot read {path}: {failure}") from None
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise BlockError(f"{path} holds rows that are not numbers or not of equal length") from None
    if table.ndim != 2 or table.shape[1] != columns or len(table) < 2:
        raise BlockError(f"{path} does not hold {columns} columns of at least two rows")
    if not np.all(np.isfinite(table)):
        raise BlockError(f"{path} holds a value that is not finite")
    return table


def spice_number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise BlockError(f"unreadable number {text!r}")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


# Cells of the DAC
def array_cells(netlist):
    """Number and area (um2) of the MIM cells of each bit and side, read from the cap_array subcircuit."""
    try:
        text = Path(netlist).read_text()
    except OSError as failure:
        raise BlockError(f"cannot read the netlist: {failure}") from None
    text = re.sub(r"\n\s*\+", " ", text)
    body = re.search(r"^\s*\.subckt\s+cap_array\b.*?^\s*\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise BlockError("the netlist holds no cap_array subcircuit")
    plates = {}
    for side in ("p", "n"):
        for bit in range(1, BITS):
            plates[f"b{side}{bit}"] = (side, bit)
    plates["b0p"] = ("p", 0)
    cells = {}
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("x") or "cap_cmim" not in [word.lower() for word in words]:
            continue
        top, bottom = words[1].lower(), words[2].lower()
        if bottom not in plates:
            continue
        side, bit = plates[bottom]
        if top != f"x{side}":
            raise BlockError(f"{words[0]} joins {bottom} to {top}, not to x{side}")
        settings = dict(word.lower().split("=", 1) for word in words[3:] if "=" in word)
        try:
            area = spice_number(settings["w"]) * spice_number(settings["l"]) * 1e12
            copies = int(spice_number(settings.get("m", "1")))
        except KeyError as missing:
            raise BlockError(f"{words[0]} has no {missing.args[0]}") from None
        cells.setdefault((side, bit), []).extend([area] * copies)
    for side, bit in [plates[name] for name in plates]:
        if (side, bit) not in cells:
            raise BlockError(f"no MIM cell on bit {bit} of side {side}")
    return cells


def kit_mismatch(header):
    """Relative sigma of a 1 um2 cap_cmim, from the kit's cap_cmim mismatch model that the header's libraries sit beside.

    The kit scales the capacitance of every instance by 1 + (cap_carea_mm - 1) / sqrt(area in um2),
    with cap_carea_mm = agauss(1, 0.01, 1) when mismatch is on.
    """
    try:
        text = Path(header).read_text()
    except OSError as failure:
        raise BlockError(f"cannot read the header: {failure}") from None
    found = re.search(r"^\s*\.lib\s+(\S*cornerCAP\.lib)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise BlockError("the header names no cornerCAP.lib, so the kit's mismatch model cannot be found")
    library = Path(found[1]).parent / "capacitors_mod_mismatch.lib"
    try:
        model = library.read_text()
    except OSError as failure:
        raise BlockError(f"cannot read the kit's mismatch model: {failure}") from None
    body = re.search(r"\.subckt\s+cap_cmim\b.*?\.ends", model, re.DOTALL | re.IGNORECASE)
    spread = body and re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,\s*\(mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\)\s*\)'", body.group(0))
    if not spread or "(cap_carea_mm-1)/sqrt(l*w*1e12)" not in body.group(0).replace(" ", ""):
        raise BlockError(f"{library} does not hold the cap_cmim mismatch model in the form expected")
    return float(spread[1])


# Front end
def measure_front_end(header, netlist, folder):
    """Each bit's step at X and Y of both sides, with the analog top floating, and the array's own capacitances."""
    output = run_deck("front_end", header, netlist, folder, TOP_LEVELS)
    names = ["vcm_v", "swing_v", "aperture_ns"] + [f"step_{node}_{bit}" for bit in range(BITS) for node in ("yp", "yn", "xp", "xn")]
    values = read_values(output, names)

    # Take Cs and the MIM caps of each bit from the array alone
    currents = cap_ratio.read_currents(cap_ratio.simulate(header, netlist, Path(folder) / "front_end"))
    array, _ = cap_ratio.figures(*cap_ratio.capacitances(currents))
    sigma = kit_mismatch(header)
    cells = array_cells(netlist)

    figures = {"vcm_v": values["vcm_v"], "swing_v": values["swing_v"], "aperture_ns": values["aperture_ns"],
               "unit_sigma": sigma}
    for side in ("p", "n"):
        figures[f"array_cs_{side}_ff"] = array[f"cs_{side}_ff"]
        for bit in range(BITS):
            figures[f"array_c{side}{bit}_ff"] = array[f"c{side}{bit}_ff"]
            for node in ("y", "x"):
                figures[f"step_{node}{side}_{bit}"] = values[f"step_{node}{side}_{bit}"]
            areas = cells.get((side, bit), [])
            if len(set(areas)) > 1:
                raise BlockError(f"bit {bit} of side {side} mixes cells of different areas")
            figures[f"cells_{side}{bit}"] = len(areas)
            figures[f"cell_area_{side}{bit}_um2"] = areas[0] if areas else 0.0
    return figures


def front_end_capacitances(figures):
    """Cs, CX, CY and the switched caps of each side, in F, from the steps and the array's Cs and DAC.

    Voltages fix only ratios of capacitances, so the array's own Cs and sum of
    switched MIM caps set the scale. Y follows X through Cs against CY, and det
    follows from the steps. What the X node carries besides, the fixed n-side
    unit among it, is CX.
    """
    swing = figures["swing_v"]
    result = {"cs": [], "cx": [], "cy": [], "dac": [], "det": []}
    for side, sense in (("p", -1.0), ("n", 1.0)):
        cs = figures[f"array_cs_{side}_ff"] * 1e-15
        steps_y = np.array([figures[f"step_y{side}_{bit}"] for bit in range(BITS)])
        steps_x = np.array([figures[f"step_x{side}_{bit}"] for bit in range(BITS)])
        share = sense * steps_y / swing
        switched = range(BITS) if side == "p" else range(1, BITS)
        if np.any(share[list(switched)] <= 0):
            raise BlockError(f"a bit of side {side} moves Y the wrong way")
        ratio = np.abs(steps_x[1:]).sum() / np.abs(steps_y[1:]).sum()
        cy = cs * (ratio - 1)
        mim = sum(figures[f"array_c{side}{bit}_ff"] for bit in switched) * 1e-15
        det = cs * mim / share[list(switched)].sum()
        dac = share * det / cs
        cx = det / (cs + cy) - dac.sum() - cs * cy / (cs + cy)
        if cy < 0 or cx < 0:
            raise BlockError(f"side {side} gives CX = {cx * 1e15:.2f} fF and CY = {cy * 1e15:.2f} fF")
        for name, value in (("cs", cs), ("cx", cx), ("cy", cy), ("dac", list(dac)), ("det", det)):
            result[name].append(value)
    return result


# Comparator offset
def measure_offset(header, netlist, folder):
    """Trip point of the comparator with its loads, in mV, from the offset bench's bisection."""
    return read_values(run_bench(ROOT / "benches" / "offset.sp", header, netlist, folder), ["vos_mv"])


# Comparator noise
def measure_noise(header, netlist, folder):
    """Integration time of the first stage and its input-referred noise density from .noise."""
    output = run_deck("noise", header, netlist, folder)
    values = read_values(output, ["tint_ns", "handover_v"])
    table = read_table(Path(folder) / "noise" / "noise_density.txt", 2)
    if values["tint_ns"] <= 0:
        raise BlockError(f"integration time {values['tint_ns']} ns is not positive")
    white, flicker = fit_noise(table[:, 0], table[:, 1] ** 2, values["tint_ns"] * 1e-9)
    return values | {"noise_density": math.sqrt(white), "flicker": flicker}


def fit_noise(frequency, density, integration_time):
    """White level (V2/Hz) and flicker coefficient K (V2) of density = white + K / f, up to 1 / (2 T).

    Each point is weighted by its own level, so the fit holds in relative terms
    across the decades. A spectrum that the two terms do not describe within 30 %
    is refused.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    used = (frequency > 0) & (frequency <= 0.5 / integration_time)
    if used.sum() < 10 or np.any(density[used] <= 0):
        raise BlockError("the noise spectrum has too few usable points")
    basis = np.column_stack([np.ones(used.sum()), 1 / frequency[used]]) / density[used, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(used.sum()), rcond=None)
    if white <= 0 or flicker < 0:
        raise BlockError(f"the noise fit gives white {white:.3g} and flicker {flicker:.3g}")
    misfit = np.max(np.abs((white + flicker / frequency[used]) / density[used] - 1))
    if misfit > 0.3:
        raise BlockError(f"the noise spectrum departs {100 * misfit:.0f} % from white plus 1/f")
    return float(white), float(flicker)


# S2 leakage
def measure_leakage(header, netlist, folder):
    """Current into each X node from the open S2 against X, in A."""
    run_deck("leakage", header, netlist, folder)
    table = read_table(Path(folder) / "leakage" / "leakage.txt", 3)
    x = table[:, 0]
    if np.any(np.diff(x) <= 0) or x[0] > -0.12 or x[-1] < 1.32:
        raise BlockError("the leakage sweep does not cover X from -0.12 V to 1.32 V")
    return {
        "leak_x": list(x),
        "leak_current": [list(table[:, 1]), list(table[:, 2])],
        "leak_low_na": float(np.interp(-0.12, x, table[:, 1])) * 1e9,
        "leak_high_na": float(np.interp(1.32, x, table[:, 1])) * 1e9,
    }


# Parameters
def parameters_from(figures, corner):
    """Parameters of the model from the figures of the four block runs at one corner.

    corner is a Corner, a mapping with name, temp and vref, or a corner's name,
    whose temperature and VREF then come from the environment that signoff sets.
    """
    needed = {"measure_offset": ["vos_mv"], "measure_noise": ["tint_ns", "noise_density", "flicker"],
              "measure_leakage": ["leak_x", "leak_current"], "measure_front_end": ["vcm_v", "swing_v", "aperture_ns", "unit_sigma"]}
    missing = [f"{name} (from {measure})" for measure, names in needed.items() for name in names if name not in figures]
    if missing:
        raise BlockError(f"the figures lack {', '.join(missing)}")
    if isinstance(corner, str):
        corner = Corner.from_environment(corner)
    elif isinstance(corner, dict):
        corner = Corner(corner["name"], float(corner["temp"]), float(corner["vref"]))
    caps = front_end_capacitances(figures)
    unit_sigma = figures["unit_sigma"]
    cells, spread = [], []
    for side in ("p", "n"):
        cells.append([int(figures[f"cells_{side}{bit}"]) for bit in range(BITS)])
        spread.append([unit_sigma / math.sqrt(figures[f"cell_area_{side}{bit}_um2"]) if figures[f"cells_{side}{bit}"] else 0.0
                       for bit in range(BITS)])
    return Parameters(
        corner=corner.name,
        temperature_c=corner.temp,
        vref=corner.vref,
        vcm=figures["vcm_v"],
        aperture=figures["aperture_ns"] * 1e-9,
        common_mode=COMMON_MODE,
        cs=caps["cs"],
        cx=caps["cx"],
        cy=caps["cy"],
        dac=caps["dac"],
        cells=cells,
        cell_sigma=spread,
        offset=figures["vos_mv"] * 1e-3,
        noise_density=figures["noise_density"],
        flicker=figures["flicker"],
        integration_time=figures["tint_ns"] * 1e-9,
        leak_x=figures["leak_x"],
        leak_current=figures["leak_current"],
    )


def measure_all(header, netlist, folder):
    """Every block run in turn, merged into one set of figures."""
    figures = {}
    for measure in (measure_front_end, measure_offset, measure_noise, measure_leakage):
        figures.update(measure(header, netlist, folder))
    return figures
