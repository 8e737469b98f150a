#!/usr/bin/env python3
# Sequencer flow

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
STAGE_DIR = "sky130hd/sequencer/base"
TARGETS = ["synth", "floorplan", "place", "cts", "route", "finish", "drc"]


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run_make(flow_home, target, log):
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", target]
    start = time.time()
    print(f"flow: make {target}", flush=True)
    with open(log, "a") as stream:
        result = subprocess.run(command, cwd=WORK, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        lines = log.read_text(errors="replace").splitlines()
        print("\n".join(lines[-40:]), file=sys.stderr)
        fail(f"make {target} failed with exit code {result.returncode}, see {log}")
    print(f"flow: make {target} done in {time.time() - start:.0f} s", flush=True)


def read_metric(path, key):
    if not path.is_file():
        fail(f"missing report {path}")
    metrics = json.loads(path.read_text())
    if key not in metrics:
        fail(f"no {key} in {path}")
    return int(metrics[key])


def read_count(path):
    if not path.is_file():
        fail(f"missing report {path}")
    text = path.read_text().strip()
    if not text.isdigit():
        fail(f"no count in {path}")
    return int(text)


def read_worst_slack(path):
    if not path.is_file():
        fail(f"missing report {path}")

    # Take the worst over the path groups, one line each
    slacks = []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\S+)\s+(-?\d+\.\d+)\s*", line)
        if match:
            slacks.append(float(match.group(2)))
    if not slacks:
        fail(f"no slack in {path}")
    return min(slacks)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")

    # Start from an empty work folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "make.log"

    # Run the stages
    for target in TARGETS:
        run_make(flow_home, target, log)

    logs = WORK / "logs" / STAGE_DIR
    reports = WORK / "reports" / STAGE_DIR
    results = WORK / "results" / STAGE_DIR

    # Check that the derate reached the final constraints
    final_sdc = results / "6_final.sdc"
    if not final_sdc.is_file() or "set_timing_derate" not in final_sdc.read_text():
        fail(f"no derate in {final_sdc}")

    # Count violations
    route_errors = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    antenna_nets = read_metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
    drc_errors = read_count(reports / "6_drc_count.rpt")
    print(f"flow: {route_errors} routing, {antenna_nets} antenna and {drc_errors} KLayout DRC violations")

    # Read slack
    setup_slack = read_worst_slack(reports / "6_setup_slow.rpt")
    hold_slack = read_worst_slack(reports / "6_hold_fast.rpt")

    print(f"violations = {route_errors + antenna_nets + drc_errors}")
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")


if __name__ == "__main__":
    main()
