# Power bench figures

import os
import re
import subprocess
import sys

from analysis.report import bench_arguments, print_figures, read_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
LIBERTY = os.path.join(STDCELL, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
SDC = os.path.join(ROOT, "flow", "timesar_ctrl.sdc")
SCRIPT = os.path.join(ROOT, "flow", "power.tcl")

# Routed design and flow folder of each controller
CONTROLLERS = {
    "single": ("timesar_ctrl", "flow"),
    "dual": ("timesar_dual_ctrl", "flow_dual"),
}


def total_power(report):
    """Total and leakage power in watts from an OpenSTA report_power listing."""
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", report, re.MULTILINE)
    if not match:
        raise ValueError("no 'Total' row in the power report")
    values = [float(field) for field in match.groups()]
    return values[3], values[2]


def check_annotation(report):
    """Every driver must carry parasitics and every pin an activity from the VCD."""
    checks = (
        (r"^Found (\d+) unannotated drivers\.$", "drivers without parasitics"),
        (r"^Found (\d+) partially unannotated drivers\.$", "drivers with partial parasitics"),
        (r"^unannotated\s+(\d+)$", "pins without activity"),
    )
    for pattern, what in checks:
        found = re.findall(pattern, report, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"the power report gives {len(found)} counts of {what}, not one")
        if int(found[0]) != 0:
            raise ValueError(f"the power report has {found[0]} {what}")


def controller_power(vcd, design="single"):
    """Total and leakage power in watts of the routed single or dual controller, from OpenSTA
    with its parasitics and the activity in vcd, a path from the project's root."""
    if design not in CONTROLLERS:
        raise SystemExit(f"power: no routed controller named {design!r}")
    name, flow = CONTROLLERS[design]
    routed = os.path.join(ROOT, "build", flow, "results", "ihp-sg13g2", name, "base")
    netlist = os.path.join(routed, "6_final.v")
    spef = os.path.join(routed, "6_final.spef")
    vcd = os.path.join(ROOT, vcd)
    for path in (LIBERTY, netlist, spef, SDC, vcd, SCRIPT):
        if not os.path.exists(path):
            raise SystemExit(f"power: {path} is missing; run make first")
    environment = dict(os.environ, DESIGN_NAME=name, LIBERTY=LIBERTY, NETLIST=netlist, SPEF=spef,
                       SDC=SDC, VCD=vcd)
    run = subprocess.run(["sta", "-no_init", "-exit", SCRIPT], env=environment,
                         capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        raise SystemExit(f"power: OpenSTA failed:\n{run.stdout}\n{run.stderr}")
    try:
        check_annotation(run.stdout)
        return total_power(run.stdout)
    except ValueError as error:
        raise SystemExit(f"power: {error}") from None


def main(argv=None):
    options = bench_arguments("Figures of the power bench", argv)

    analog = read_figures(os.path.join(options.folder, "analog.txt"),
                          ["analog_uw", "vdd_uw", "ref_uw", "pd_vdd_ua", "pd_ref_ua"])
    print("power: controller activity from OpenSTA", file=sys.stderr)
    active, _ = controller_power("build/activity/active.vcd")
    standby, _ = controller_power("build/activity/powerdown.vcd")
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SystemExit("power: SIGNOFF_VDD must give the supply in volts") from None

    figures = {
        "active_uw": analog["analog_uw"] + active * 1e6,
        "analog_vdd_uw": analog["vdd_uw"],
        "reference_uw": analog["ref_uw"],
        "controller_uw": active * 1e6,
        "pd_ua": analog["pd_vdd_ua"] + analog["pd_ref_ua"] + standby / supply * 1e6,
        "pd_analog_ua": analog["pd_vdd_ua"],
        "pd_reference_ua": analog["pd_ref_ua"],
        "pd_controller_ua": standby / supply * 1e6,
    }
    print_figures(figures)


if __name__ == "__main__":
    main()
