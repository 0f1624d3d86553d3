#!/usr/bin/env python3
"""SAR logic through the stock OpenROAD flow"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGES = "sky130hd/sar_control/base"
SUPPLY_V = 1.8


def fail(message):
    print(f"logic_flow: FAIL: {message}", flush=True)
    sys.exit(1)


def read_metrics(path):
    if not path.is_file():
        fail(f"missing metrics file {path}")
    return json.loads(path.read_text())


def metric(metrics, key, source):
    if key not in metrics:
        fail(f"{source} has no {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)):
        fail(f"{source}: {key} is {value!r}, not a number")
    return float(value)


def slow_corner_power(report):
    """Total power in watts of the slow corner's block of report_power."""
    text = report.read_text()
    section = text.split("finish report_power", 1)
    if len(section) < 2:
        fail(f"{report} has no report_power section")
    match = re.search(r"^Corner: slow\n(.*?)(?=^Corner: |^=====|\Z)", section[1], re.M | re.S)
    if not match:
        fail(f"{report} has no power at the slow corner")
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", match.group(1), re.M)
    if not total:
        fail(f"{report}: no Total line at the slow corner")
    try:
        return float(total.group(4))
    except ValueError:
        fail(f"{report}: unreadable total power {total.group(4)!r}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"missing tool {tool}")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Start from an empty flow tree, because make would keep stale stages
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # Run the stock flow to a finished layout
    print(f"logic_flow: running OpenROAD-flow-scripts in {work}", flush=True)
    log_path = work / "flow.log"
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}"]
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running ") or re.match(r"Total\s+\d+\s+\d+\s*$", line):
                print(f"logic_flow: {line.rstrip()}", flush=True)
        status = process.wait()
    if status != 0:
        tail = log_path.read_text().splitlines()[-30:]
        print("\n".join(tail))
        fail(f"the flow stopped with status {status} (log in {log_path})")

    logs = work / "logs" / STAGES
    reports = work / "reports" / STAGES
    results = work / "results" / STAGES
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"the flow wrote no {name}")

    # Count routing violations
    # detailedroute__route__drc_errors is the detailed router's count after its last
    # iteration (reports/.../5_route_drc.rpt lists them), and
    # detailedroute__antenna__violating__nets is check_antennas on the routed
    # design (drt_antennas.log). Both are in the route step's metrics.
    route = read_metrics(logs / "5_2_route.json")
    drc = metric(route, "detailedroute__route__drc_errors", "5_2_route.json")
    antenna = metric(route, "detailedroute__antenna__violating__nets", "5_2_route.json")
    print(f"logic_flow: detailed route {drc:.0f} DRC errors, {antenna:.0f} antenna nets", flush=True)

    # Read slack and size from the final report
    # CORNERS loads the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty in one
    # session, so the flow's worst slack covers both, with the SDC's 5% derate.
    final = read_metrics(logs / "6_report.json")
    setup = metric(final, "finish__timing__setup__ws", "6_report.json")
    hold = metric(final, "finish__timing__hold__ws", "6_report.json")
    cells = metric(final, "finish__design__instance__count__stdcell", "6_report.json")
    core = metric(final, "finish__design__core__area", "6_report.json")

    # Read the power at the slow corner
    # report_power in 6_finish.rpt, at ss_100C_1v60 (1.60 V, 100 C), with
    # OpenSTA's default activity, since no VCD is given: the clock toggles every
    # cycle and each input at 0.1 of the clock rate, propagated through the logic.
    power = slow_corner_power(reports / "6_finish.rpt")
    print("logic_flow: power from report_power at the slow corner, default activity", flush=True)

    print(f"cells = {cells:.0f}")
    print(f"core_area_um2 = {core:.1f}")
    print(f"route_violations = {drc + antenna:.0f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"logic_power_uw = {power * 1e6:.4g}")
    print(f"logic_current_ua = {power / SUPPLY_V * 1e6:.4g}")


if __name__ == "__main__":
    main()
