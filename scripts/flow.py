#!/usr/bin/env python3
"""Stock OpenROAD flow on the search logic"""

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
TOOLS = ("make", "yosys", "openroad", "klayout")
CORES = 2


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
    design = "ihp-sg13g2/xo_search/base"
    reports, logs = work / "reports" / design, work / "logs" / design
    slacks = flow_report.corner_slacks(flow_report.read(reports / "6_corner_slack.rpt"))
    setup, hold = flow_report.worst_slacks(slacks)
    violations = flow_report.route_violations(flow_report.read(logs / "5_2_route.log"),
                                              flow_report.read(reports / "5_route_drc.rpt"))
    cells, area = flow_report.design_size(flow_report.read(logs / "6_report.json"))

    for corner in flow_report.CORNERS:
        print(f"{corner} corner: setup slack {slacks[corner, 'max']:.3f} ns, hold slack {slacks[corner, 'min']:.3f} ns")
    print(f"{cells} standard cells, {area:.1f} um2 without fillers")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except flow_report.FlowReportError as error:
        fail(str(error))
