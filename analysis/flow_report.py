# Routing and timing of the routed controllers

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGNS = {
    "single": ("timesar_ctrl", ROOT / "build" / "flow"),
    "dual": ("timesar_dual_ctrl", ROOT / "build" / "flow_dual"),
}
SDC = ROOT / "flow" / "timesar_ctrl.sdc"
SCRIPT = ROOT / "flow" / "timing.tcl"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

DRC_LINES = (r"violation type: .+", r"srcs: .*", r"bbox = \(.*\) - \(.*\) on Layer \S+")


def count_drc(text):
    """Violations in a detailed-route DRC report; every line must belong to one."""
    count = 0
    boxes = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        kind = next((index for index, pattern in enumerate(DRC_LINES) if re.fullmatch(pattern, line)), None)
        if kind is None:
            raise SystemExit(f"flow: DRC report line {number} is not understood: {line!r}")
        if kind == 0:
            count += 1
        elif count == 0:
            raise SystemExit(f"flow: DRC report line {number} comes before any violation")
        elif kind == 2:
            boxes += 1
    if boxes != count:
        raise SystemExit(f"flow: DRC report gives {count} violations but {boxes} boxes")
    return count


def route_metrics(text):
    """DRC errors and antenna-violating nets from the detailed route's metrics."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise SystemExit(f"flow: route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise SystemExit("flow: route metrics are not a table")
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise SystemExit(f"flow: route metric {key} is missing or not a count: {value!r}")
        counts.append(value)
    return tuple(counts)


def read_slacks(text):
    """Worst setup and hold slack in ns, and the unannotated drivers, from one OpenSTA run."""
    for line in text.splitlines():
        if line.startswith("Error"):
            raise SystemExit(f"flow: OpenSTA stopped: {line}")
    figures = {}
    patterns = {
        "setup": r"worst slack max (\S+)",
        "hold": r"worst slack min (\S+)",
        "unannotated": r"Found (\S+) unannotated drivers\.",
        "partial": r"Found (\S+) partially unannotated drivers\.",
    }
    for name, pattern in patterns.items():
        found = re.findall(rf"^{pattern}$", text, re.MULTILINE)
        if len(found) != 1:
            raise SystemExit(f"flow: OpenSTA gave {len(found)} lines for the {name} figure, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise SystemExit(f"flow: {name} figure is not a number: {found[0]!r}") from None
        if not math.isfinite(value):
            raise SystemExit(f"flow: {name} figure is {found[0]}, so no path was timed")
        figures[name] = value
    return figures


def worst_over_corners(slacks):
    """Smallest setup and hold slack over the corners."""
    if not slacks:
        raise SystemExit("flow: no corner was timed")
    return {kind: min(corner[kind] for corner in slacks.values()) for kind in ("setup", "hold")}


def worst_over_designs(designs):
    """Smallest setup and hold slack over the designs and each design's corners."""
    if not designs:
        raise SystemExit("flow: no design was timed")
    worst = [worst_over_corners(slacks) for slacks in designs.values()]
    return {kind: min(figures[kind] for figures in worst) for kind in ("setup", "hold")}


def run(command, log, what, environment=None):
    """Run one tool from the project's root, keep its output, and stop on any failure."""
    print(f"flow: {what}", file=sys.stderr)
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise SystemExit(f"flow: cannot run {command[0]}: {error}") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        print(result.stdout[-3000:], end="", file=sys.stderr)
        raise SystemExit(f"flow: {command[0]} failed with status {result.returncode}, see {log}")
    return result.stdout


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise SystemExit(f"flow: cannot read {path}: {error}") from None


def count_violations(report, metrics):
    """DRC violations and antenna-violating nets from a design's DRC report and route metrics."""
    drc = count_drc(read_text(report))
    metric_drc, antenna = route_metrics(read_text(metrics))
    if metric_drc != drc:
        raise SystemExit(f"flow: {report} gives {drc} DRC violations, route metrics {metric_drc}")
    return drc, antenna


def total_violations(violations):
    """DRC violations and antenna nets summed over the designs."""
    if not violations:
        raise SystemExit("flow: no design was checked")
    return tuple(sum(counts[index] for counts in violations.values()) for index in (0, 1))


def time_corners(design, work, folder, label):
    """Worst setup and hold slack of one routed design at each corner, one corner a run."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("flow: FLOW_HOME must name the ORFS flow folder")
    results = work / "results" / "ihp-sg13g2" / design / "base"
    slacks = {}
    for corner, liberty in CORNERS.items():
        environment = dict(os.environ, DESIGN_NAME=design, SDC=str(SDC),
                           NETLIST=str(results / "6_final.v"), SPEF=str(results / "6_final.spef"),
                           LIBERTY=str(Path(flow_home, "platforms", "ihp-sg13g2", "lib", liberty)))
        for name in ("SDC", "NETLIST", "SPEF", "LIBERTY"):
            if not Path(environment[name]).is_file():
                raise SystemExit(f"flow: {environment[name]} is missing")
        output = run(["sta", "-no_init", "-exit", str(SCRIPT)], folder / f"sta_{label}_{corner}.log",
                     f"OpenSTA on {design} at the {corner} corner", environment)
        figures = read_slacks(output)
        if figures["unannotated"] or figures["partial"]:
            raise SystemExit(f"flow: the SPEF leaves drivers of {design} unannotated at the {corner} corner")
        slacks[corner] = figures
        print(f"flow: {design} {corner} setup {figures['setup']:.4f} ns, hold {figures['hold']:.4f} ns",
              file=sys.stderr)
    return slacks


def main(argv=None):
    parser = argparse.ArgumentParser(description="Routing and timing of the routed controllers")
    parser.add_argument("folder", nargs="?",
                        default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow_report"))
    options = parser.parse_args(argv)
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Bring both routed controllers up to date, side by side
    run(["make", "--no-print-directory", "-j2", "flow"], folder / "make.log", "make flow")

    # Count routing violations and time each corner alone
    violations = {}
    timing = {}
    for label, (design, work) in DESIGNS.items():
        stem = Path("ihp-sg13g2", design, "base")
        violations[label] = count_violations(work / "reports" / stem / "5_route_drc.rpt",
                                             work / "logs" / stem / "5_2_route.json")
        print(f"flow: {design} has {violations[label][0]} DRC violations, {violations[label][1]} antenna nets",
              file=sys.stderr)
        timing[label] = time_corners(design, work, folder, label)

    # Report the sums and the worst, then each design
    drc, antenna = total_violations(violations)
    worst = worst_over_designs(timing)
    print(f"route_violations = {drc + antenna}")
    print(f"drc_violations = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    for label, slacks in timing.items():
        print(f"route_violations_{label} = {sum(violations[label])}")
        for corner, figures in slacks.items():
            print(f"setup_slack_{label}_{corner}_ns = {figures['setup']:.4f}")
            print(f"hold_slack_{label}_{corner}_ns = {figures['hold']:.4f}")


if __name__ == "__main__":
    main()
