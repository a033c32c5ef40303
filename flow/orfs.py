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


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run_flow(flow_home, cores):
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={cores}", "finish"]
    start = time.monotonic()
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow time: {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU")
    if result.returncode != 0:
        print("".join(log.read_text().splitlines(keepends=True)[-30:]), file=sys.stderr)
        fail(f"the flow stopped with exit code {result.returncode} (log in {log})")


def route_violations():
    """Detailed router's DRC errors plus the nets that break an antenna rule after routing."""
    path = WORK / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    if not path.is_file():
        fail(f"missing {path}")
    metrics = json.loads(path.read_text())
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if not isinstance(metrics.get(key), int):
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


def check_derate():
    path = WORK / "results" / PLATFORM / DESIGN / "base" / "6_1_fill.sdc"
    if not path.is_file():
        fail(f"missing {path}")
    text = path.read_text()
    if "set_timing_derate" not in text:
        fail(f"{path} has lost the timing derate")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not point to OpenROAD-flow-scripts")
    cores = os.environ.get("FLOW_CORES", "2")
    run_flow(flow_home, cores)
    check_derate()
    violations = route_violations()
    setup, hold = read_slack(WORK / "reports" / PLATFORM / DESIGN / "base" / "corner_slack.txt")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
