# Controller bench in Icarus

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("tests/rtl/ctrl_tb.sv", "rtl/timesar_ctrl.sv")
FIGURES = ("mismatches", "conversions", "unknown_outputs")
CONFIGURATIONS = (("single", 1), ("dual", 2))


def read_figures(text, channels):
    """Counts that the testbench prints last; each must be there once, as a whole number.

    The testbench also prints the number of channels it was built with, which
    must be the one asked for, because Icarus ignores -P for a top module of
    another name.
    """
    names = ("channels", *FIGURES)
    figures = {}
    for line in text.splitlines():
        match = re.match(r"(\w+)\s*=(.*)", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not re.fullmatch(r"\d+", value):
            raise SystemExit(f"ctrl: {name} is not a count: {value!r}")
        if name in figures:
            raise SystemExit(f"ctrl: {name} is given twice")
        figures[name] = int(value)
    missing = [name for name in names if name not in figures]
    if missing:
        raise SystemExit(f"ctrl: {', '.join(missing)} missing")
    built = figures.pop("channels")
    if built != channels:
        raise SystemExit(f"ctrl: the testbench ran with channels = {built}, not {channels}")
    return figures


def combine(results):
    """Sum each count over the configurations, and keep each configuration's own."""
    figures = {name: sum(counts[name] for counts in results.values()) for name in FIGURES}
    for configuration, counts in results.items():
        for name in FIGURES:
            figures[f"{name}_{configuration}"] = counts[name]
    return figures


def step(command, log, what):
    """Run one tool from the project's root, keep its output, and stop on any failure."""
    print(f"ctrl: {what}", file=sys.stderr)
    lines = []
    try:
        with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True) as process:
            for line in process.stdout:
                lines.append(line)
                if line.startswith("ctrl_tb:"):
                    print(line, end="", file=sys.stderr)
    except OSError as error:
        raise SystemExit(f"ctrl: cannot run {command[0]}: {error}") from None
    log.write_text("".join(lines))
    if process.returncode != 0:
        print("".join(lines[-20:]), end="", file=sys.stderr)
        raise SystemExit(f"ctrl: {command[0]} failed with status {process.returncode}, see {log}")
    return "".join(lines)


def run_configuration(folder, sources, name, channels):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "ctrl_tb.vvp"
    image.unlink(missing_ok=True)

    # Compile the testbench with the RTL
    step(["iverilog", "-g2012", f"-Pctrl_tb.CHANNELS={channels}", "-o", str(image), *sources],
         folder / "iverilog.log", f"{name}: compiling {' '.join(sources)} with CHANNELS = {channels}")

    # Simulate
    output = step(["vvp", "-n", str(image)], folder / "ctrl_tb.log", f"{name}: simulating")
    return read_figures(output, channels)


def run(folder, sources=SOURCES, configurations=CONFIGURATIONS):
    folder = Path(folder).resolve()
    results = {}
    for name, channels in configurations:
        results[name] = run_configuration(folder / name, sources, name, channels)
    return combine(results)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Controller bench against its reference model")
    parser.add_argument("folder", nargs="?",
                        default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "ctrl"))
    options = parser.parse_args(argv)
    for name, value in run(options.folder).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
