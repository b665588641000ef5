# Figure files written by ngspice decks

import argparse
import os
import re


def read_figures(path, names):
    """Read 'name = number' lines; every name asked for must be there exactly once."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error}") from None
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise SystemExit(f"{path}: unreadable line {line!r}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SystemExit(f"{path}: {name} is not a number: {value!r}") from None
        if name in figures:
            raise SystemExit(f"{path}: {name} is given twice")
        figures[name] = number
    missing = [name for name in names if name not in figures]
    if missing:
        raise SystemExit(f"{path}: {', '.join(missing)} missing")
    return figures


def bench_arguments(description, argv=None, extra=None):
    """Parse a post script's command line; the run folder defaults to SIGNOFF_DIR."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    if extra:
        extra(parser)
    options = parser.parse_args(argv)
    if not options.folder:
        parser.error("give the run folder, or set SIGNOFF_DIR")
    return options


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
