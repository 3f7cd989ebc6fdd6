#!/usr/bin/env python3
"""Stock OpenROAD flow on the search logic and the divider"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from winxo import flow_report  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
POWER_SCRIPT = ROOT / "flow" / "divider_power.tcl"
TOOLS = ("make", "yosys", "openroad", "klayout", "iverilog", "vvp")
CORES = 2

# Typical corner of the power figure
TYPICAL_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"
TYPICAL_SUPPLY = 1.2
DIVIDER_SCOPE = "xo_divider_tb.divider"


def fail(message):
    sys.exit(f"flow: {message}")


def main():
    # Check the tools and the kit
    for tool in TOOLS:
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not Path(os.environ.get(variable, "")).is_dir() or not os.environ.get(variable):
            fail(f"{variable} does not name a folder")
    flow_home = Path(os.environ["FLOW_HOME"])

    # Start from an empty work folder inside the run folder
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Run the flow to the final report, echoing each step
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    print(" ".join(command), flush=True)
    started = time.time()
    log_path = folder / "flow.log"
    with open(log_path, "w") as log, subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                                      text=True) as process:
        for line in process.stdout:
            log.write(line)
            step = re.match(r"Running (\S+), stage (\S+)", line)
            if step:
                print(f"  {time.time() - started:5.0f} s  {step[2]}", flush=True)
    if process.returncode != 0:
        fail(f"make stopped with exit status {process.returncode}, see {log_path}")
    print(f"flow finished in {time.time() - started:.0f} s", flush=True)

    # Figures from the final database's reports
    design = "ihp-sg13g2/xo_logic/base"
    reports, logs = work / "reports" / design, work / "logs" / design
    slacks = flow_report.corner_slacks(flow_report.read(reports / "6_corner_slack.rpt"))
    setup, hold = flow_report.worst_slacks(slacks)
    violations = flow_report.route_violations(flow_report.read(logs / "5_2_route.log"),
                                              flow_report.read(reports / "5_route_drc.rpt"))
    cells, area = flow_report.design_size(flow_report.read(logs / "6_report.json"))

    for corner in flow_report.CORNERS:
        print(f"{corner} corner: setup slack {slacks[corner, 'max']:.3f} ns, hold slack {slacks[corner, 'min']:.3f} ns")
    print(f"{cells} standard cells, {area:.1f} um2 without fillers")

    current = divider_current(folder, work / "results" / design)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"divider_current_ua = {current:.4f}")


def divider_current(folder, results):
    """The divider's supply current in uA at tt from the final database and the testbench's activity."""
    # Record a stretch of steady running
    vcd = folder / "divider.vcd"
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "divider_bench"))
    bench = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--divider-vcd", str(vcd)],
                           capture_output=True, text=True, env=environment)
    if bench.returncode != 0:
        fail(f"the divider's testbench wrote no VCD:\n{bench.stdout[-2000:]}{bench.stderr[-2000:]}")
    window, rates = flow_report.toggle_rates(flow_report.read(vcd), DIVIDER_SCOPE)
    print(f"divider activity from {window / 1000:.1f} us of steady running, {len(rates)} bits")

    # Write the activity as a Tcl dictionary for the power script
    activity = folder / "divider_activity.tcl"
    lines = ["set activity [dict create]"]
    lines += [f"dict set activity {{{name}}} {{{density:.6e} {duty:.6f}}}" for name, (density, duty) in sorted(rates.items())]
    activity.write_text("\n".join(lines) + "\n")

    # Report the power of the divider's instances
    report = folder / "divider_power.rpt"
    environment = dict(os.environ,
                       TYP_LIB_FILE=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
                                        / "lib" / TYPICAL_LIB),
                       FINAL_ODB=str(results / "6_final.odb"), FINAL_SDC=str(results / "6_final.sdc"),
                       FINAL_SPEF=str(results / "6_final.spef"), DIVIDER_ACTIVITY=str(activity),
                       DIVIDER_POWER_REPORT=str(report))
    log_path = folder / "divider_power.log"
    with open(log_path, "w") as log:
        power = subprocess.run(["openroad", "-no_splash", "-exit", str(POWER_SCRIPT)], stdout=log,
                               stderr=subprocess.STDOUT, env=environment)
    if power.returncode != 0:
        fail(f"the power script stopped with exit status {power.returncode}, see {log_path}")
    instances, watts = flow_report.instance_power(flow_report.read(report))
    print(f"divider: {instances} instances, {watts * 1e6:.3f} uW at tt")
    return watts / TYPICAL_SUPPLY * 1e6


if __name__ == "__main__":
    try:
        main()
    except flow_report.FlowReportError as error:
        fail(str(error))
