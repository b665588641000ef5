# Power bench figures

import os
import re
import subprocess
import sys

from analysis.report import bench_arguments, print_figures, read_figures

STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
LIBERTY = os.path.join(STDCELL, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
NETLIST = "build/synth/timesar_ctrl.v"
SCRIPT = "flow/power.tcl"


def total_power(report):
    """Total and leakage power in watts from an OpenSTA report_power listing."""
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", report, re.MULTILINE)
    if not match:
        raise ValueError("no 'Total' row in the power report")
    values = [float(field) for field in match.groups()]
    return values[3], values[2]


def controller_power(vcd):
    """Run OpenSTA on the synthesised controller with the given activity."""
    for path in (LIBERTY, NETLIST, vcd, SCRIPT):
        if not os.path.exists(path):
            raise SystemExit(f"power: {path} is missing; run make first")
    environment = dict(os.environ, LIBERTY=LIBERTY, NETLIST=NETLIST, VCD=vcd)
    run = subprocess.run(["sta", "-no_init", "-exit", SCRIPT], env=environment,
                         capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        raise SystemExit(f"power: OpenSTA failed:\n{run.stdout}\n{run.stderr}")
    return total_power(run.stdout)


def main(argv=None):
    options = bench_arguments("Figures of the power bench", argv)

    analog = read_figures(os.path.join(options.folder, "analog.txt"),
                          ["analog_uw", "vdd_uw", "ref_uw", "pd_vdd_ua", "pd_ref_ua"])
    print("power: controller activity from OpenSTA", file=sys.stderr)
    active, _ = controller_power("build/synth/active.vcd")
    standby, _ = controller_power("build/synth/powerdown.vcd")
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
