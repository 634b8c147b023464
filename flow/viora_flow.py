#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STAGE_FOLDERS = ("logs", "objects", "reports", "results")
RUN_FOLDER = "ihp-sg13g2/viora_logic/base"
SCENES = ("slow", "fast")
MOST_CORES = 3                          # the machine is shared with simulations

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
ROUTE_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)


class FlowError(RuntimeError):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


# PARSING
def setup_findings(text):
    """What check_setup printed between the markers that report.tcl writes around it."""
    lines = text.splitlines()
    if lines.count("begin check_setup") != 1 or lines.count("end check_setup") != 1:
        raise FlowError("the check_setup report lacks its begin and end lines")
    begin, end = lines.index("begin check_setup"), lines.index("end check_setup")
    if end < begin:
        raise FlowError("the check_setup report ends before it begins")
    return [line for line in lines[begin + 1:end] if line.strip()]


def worst_slack(text, scene):
    """Smallest slack of a report_checks report of one scene, one path per path group."""
    slacks = SLACK.findall(text)
    if not slacks:
        raise FlowError(f"no slack line in the {scene} report")
    if len(slacks) != len(re.findall(r"^Startpoint: ", text, re.M)):
        raise FlowError(f"the {scene} report has {len(slacks)} slack lines for a different number of paths")
    corners = set(re.findall(r"^Corner: (\S+)\s*$", text, re.M))
    if corners != {scene}:
        raise FlowError(f"the {scene} report times corners {sorted(corners)}")
    values = []
    for value, state in slacks:
        value = float(value)
        if value > 0 and state == "VIOLATED" or value < 0 and state == "MET":
            raise FlowError(f"slack {value} is marked {state}")
        values.append(value)
    return min(values)


def route_violations(log, report):
    """Violations after the last iteration of detailed routing, which its DRC report must list."""
    counts = ROUTE_VIOLATIONS.findall(log)
    if not counts:
        raise FlowError("the routing log gives no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^violation type:", report, re.M))
    if listed != count:
        raise FlowError(f"the routing log counts {count} violations, its DRC report lists {listed}")
    return count


def antenna_violations(log):
    """Nets that break the antenna rule in the last check after detailed routing."""
    end_of_routing = list(ROUTE_VIOLATIONS.finditer(log))
    if not end_of_routing:
        raise FlowError("the routing log gives no violation count")
    counts = ANTENNA_NETS.findall(log, end_of_routing[-1].end())
    if not counts:
        raise FlowError("the routing log has no antenna check after routing")
    return int(counts[-1])


def figures(reports, logs):
    findings = setup_findings(read(reports / "viora_checks.rpt"))
    if findings:
        raise FlowError("check_setup reports:\n" + "\n".join(findings))

    route_log = read(logs / "5_2_route.log")
    return {
        "setup_slack_ns": min(worst_slack(read(reports / f"viora_{scene}_max.rpt"), scene) for scene in SCENES),
        "hold_slack_ns": min(worst_slack(read(reports / f"viora_{scene}_min.rpt"), scene) for scene in SCENES),
        "route_violations": route_violations(route_log, read(reports / "5_route_drc.rpt")),
        "antenna_violations": antenna_violations(route_log),
    }


# FLOW
def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    for folder in STAGE_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    cores = max(1, min(MOST_CORES, len(os.sched_getaffinity(0))))
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]

    # The flow's own output goes to a file, because every "name = value" line on stdout is a figure.
    log = work / "flow.log"
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser(description="Places and routes viora_logic with the stock OpenROAD flow.")
    parser.add_argument("--work", type=Path, help="build folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    arguments = parser.parse_args()

    work = arguments.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = work.resolve()
    try:
        if not arguments.reports_only:
            run_flow(work)
        values = figures(work / "reports" / RUN_FOLDER, work / "logs" / RUN_FOLDER)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
