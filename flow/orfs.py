#!/usr/bin/env python3
"""Run the sequencer through the stock OpenROAD flow and print its routed figures."""

import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
CORNERS = ("slow", "fast")
CORES = 2
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run_flow(flow_home):
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={CORES}", "finish"]
    start = time.monotonic()
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow time: {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU")
    if result.returncode != 0:
        print("".join(log.read_text().splitlines(keepends=True)[-30:]), file=sys.stderr)
        fail(f"the flow stopped with exit code {result.returncode} (log in {log})")


def route_violations(path):
    """Detailed router's DRC errors plus the nets that break an antenna rule after routing."""
    if not path.is_file():
        fail(f"missing {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"{path} is no JSON: {error}")
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if type(metrics.get(key)) is not int or metrics[key] < 0:
            fail(f"{path} has no count {key}")
        counts[key] = metrics[key]
    print(f"router DRC errors: {counts['detailedroute__route__drc_errors']}, "
          f"antenna violations: {counts['detailedroute__antenna__violating__nets']}")
    return sum(counts.values())


def read_slack(path):
    """Worst setup and hold slack in ns over the corners listed in the flow's report."""
    if not path.is_file():
        fail(f"missing {path}")
    slack = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in ("setup", "hold"):
            fail(f"{path}:{number}: unreadable line {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            fail(f"{path}:{number}: slack {words[2]!r} is not a number")
        if not math.isfinite(value) or abs(value) > 1e6:
            fail(f"{path}:{number}: slack {value} means an unconstrained check")
        if (words[0], words[1]) in slack:
            fail(f"{path}:{number}: {words[0]} {words[1]} given twice")
        slack[(words[0], words[1])] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slack]
    if missing:
        fail(f"{path} lacks {', '.join(missing)}")
    for (corner, check), value in sorted(slack.items()):
        print(f"{check} slack at {corner}: {value:.3f} ns")
    setup = min(slack[(corner, "setup")] for corner in CORNERS)
    hold = min(slack[(corner, "hold")] for corner in CORNERS)
    return setup, hold


def check_derate(path):
    """The constraints that the final timing read must still carry the 5 % derate."""
    if not path.is_file():
        fail(f"missing {path}")
    lines = [line.strip() for line in path.read_text().splitlines()]
    for derate in DERATES:
        if derate not in lines:
            fail(f"{path} lacks '{derate}'")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not point to OpenROAD-flow-scripts")
    run_flow(flow_home)
    check_derate(WORK / "results" / PLATFORM / DESIGN / "base" / "6_1_fill.sdc")
    violations = route_violations(WORK / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json")
    setup, hold = read_slack(WORK / "reports" / PLATFORM / DESIGN / "base" / "corner_slack.txt")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
