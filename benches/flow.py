#!/usr/bin/env python3
"""Controller flow bench."""

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGES = "ihp-sg13g2/kudsa13_ctrl/base"


class BenchError(Exception):
    pass


def say(text):
    print(f"flow: {text}", flush=True)


# Read one JSON metrics file of the flow
def metrics(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: {error}") from error


def number(table, key, path):
    if key not in table:
        raise BenchError(f"{path}: no {key}")
    value = table[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise BenchError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


# Find the last match of a pattern in a text file
def last_match(path, pattern):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    found = re.findall(pattern, path.read_text(), re.M)
    if not found:
        raise BenchError(f"{path}: no line matching {pattern!r}")
    return found[-1]


# Smallest slack in one report_checks section of the final report
def section_slack(path, title):
    text = path.read_text() if path.is_file() else None
    if text is None:
        raise BenchError(f"{path} is missing")
    start = text.find(title)
    if start < 0:
        raise BenchError(f"{path}: no section {title!r}")
    end = text.find("=" * 20, start + len(title) + 80)
    section = text[start:end if end > 0 else len(text)]
    found = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", section, re.M)
    if not found:
        raise BenchError(f"{path}: no slack under {title!r}")
    return min(float(value) for value in found)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "")).resolve()
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    work = run_dir / "flow"
    if work == (ROOT / "build" / "flow").resolve():
        raise BenchError("the bench must not run in build/flow")

    # Run the flow
    cores = os.environ.get("NUM_CORES", "2")
    say(f"running scripts/flow/run_flow.sh in {work} on {cores} cores")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    log = run_dir / "flow_run.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            [str(ROOT / "scripts/flow/run_flow.sh"), str(work)],
            cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
            env=dict(os.environ, NUM_CORES=cores))
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    say(f"wall {wall:.0f} s, CPU {after.ru_utime - before.ru_utime:.0f} s user "
        f"and {after.ru_stime - before.ru_stime:.0f} s system ({cpu:.0f} s)")
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-15:]
        for line in tail:
            print(f"  {line}")
        raise BenchError(f"run_flow.sh exited with {result.returncode}, see {log}")

    logs = work / "logs" / STAGES
    reports = work / "reports" / STAGES

    # Read the final slacks over both corners
    final_json = logs / "6_report.json"
    final = metrics(final_json)
    setup = number(final, "finish__timing__setup__ws", final_json)
    hold = number(final, "finish__timing__hold__ws", final_json)
    say(f"final metrics: setup {setup:.4f} ns, hold {hold:.4f} ns")

    # Compare with the flow's own text report, printed to 10 ps
    final_report = reports / "6_finish.rpt"
    worst_setup = float(last_match(final_report, r"^worst slack max (-?\d+\.\d+)"))
    worst_hold = section_slack(final_report, "finish report_checks -path_delay min")
    if abs(worst_setup - setup) > 0.006:
        raise BenchError(f"setup slack {setup:.4f} in {final_json}, {worst_setup} in {final_report}")
    if abs(worst_hold - hold) > 0.006:
        raise BenchError(f"hold slack {hold:.4f} in {final_json}, {worst_hold} in {final_report}")
    say(f"final report agrees: setup {worst_setup:.2f} ns, hold {worst_hold:.2f} ns")

    # Read routing and antenna violations of the final route
    route_json = logs / "5_2_route.json"
    route = metrics(route_json)
    drc = number(route, "detailedroute__route__drc_errors", route_json)
    antenna = number(route, "detailedroute__antenna__violating__nets", route_json)
    route_log = logs / "5_2_route.log"
    drc_log = int(last_match(route_log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\."))
    antenna_log = int(last_match(route_log, r"^\[INFO ANT-0002\] Found (\d+) net violations\."))
    if drc_log != drc or antenna_log != antenna:
        raise BenchError(f"{route_json} gives {drc:.0f} DRC and {antenna:.0f} antenna violations, "
                         f"{route_log} {drc_log} and {antenna_log}")
    say(f"route: {drc:.0f} DRC violations, {antenna:.0f} nets with antenna violations")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {drc + antenna:.0f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
