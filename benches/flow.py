#!/usr/bin/env python3
# ----------------------------------------------------------------------
# flow.py  stock ORFS flow of lane_test, slack and route violations
# ----------------------------------------------------------------------
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

from cdr_bench import cpu_seconds

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "lane_test"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
THREADS = 2
DERATES = {"early": 0.95, "late": 1.05}

SLACK_LINE = re.compile(r"^lane_test slack (\w+) (\w+) (\S+)$")


class FlowError(Exception):
    """A flow step that failed, or a report or section that is missing."""


# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------
def read(path):
    if not path.exists():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def number(text, label):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FlowError(f"{label}: {text!r} is not a number")
    return value


def corner_slacks(log_text):
    """Worst setup and hold slack of each corner, from the lines of corner_slack.tcl."""
    slacks = {}
    for line in log_text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise FlowError(f"unexpected slack line {line.strip()!r}")
        if (corner, check) in slacks:
            raise FlowError(f"{check} slack of the {corner} corner is reported twice")
        slacks[corner, check] = number(value, f"{check} slack at {corner}")
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"the final report log has no slack for {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def report_worst(metrics_text):
    """The flow's own worst setup and hold slack over all corners, from its finish metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as failure:
        raise FlowError(f"the finish metrics are not JSON: {failure}")
    found = {}
    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        if key not in metrics:
            raise FlowError(f"the finish metrics have no {key}")
        found[check] = number(str(metrics[key]), key)
    return found


def route_violations(log_text, drc_text):
    """Violations left by the last detailed-route iteration, checked against the DRC report."""
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowError("the route log does not show detailed routing completed")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the route log has no violation count")
    count = int(counts[-1])
    listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise FlowError(f"the route log counts {count} violations and the DRC report lists {listed}")
    return count


def check_derates(sdc_text):
    """The final SDC must still carry the 5 % derates."""
    for kind, factor in DERATES.items():
        pattern = rf"^set_timing_derate -{kind} (\S+)\s*$"
        values = [float(v) for v in re.findall(pattern, sdc_text, flags=re.MULTILINE)]
        if not values:
            raise FlowError(f"the final SDC has no -{kind} derate")
        if any(abs(value - factor) > 1e-6 for value in values):
            raise FlowError(f"the final SDC's -{kind} derate is {values}, not {factor}")


# ----------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------
def run_flow(work):
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").exists():
        raise FlowError(f"no ORFS flow at {flow_home}")
    # a fresh run every time, since make would keep the steps of an earlier one
    for stale in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stale, ignore_errors=True)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_HOME={flow_home}", f"NUM_CORES={THREADS}", "finish"]
    log = work / "flow.log"
    start = time.monotonic()
    with log.open("w") as handle:
        result = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, FLOW_HOME=str(flow_home), NUM_CORES=str(THREADS)))
    elapsed = time.monotonic() - start
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode} after {elapsed:.0f} s; see {log}")
    return elapsed


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise FlowError("SIGNOFF_DIR is not set; run this bench through signoff")
    work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)

    elapsed = run_flow(work)
    print(f"# flow: {elapsed:.0f} s wall time on {THREADS} threads", file=sys.stderr)

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    check_derates(read(results / "6_final.sdc"))
    slacks = corner_slacks(read(logs / "6_report.log"))
    overall = report_worst(read(logs / "6_report.json"))
    for check in CHECKS:
        if abs(worst(slacks, check) - overall[check]) > 0.001:
            raise FlowError(f"worst {check} slack {worst(slacks, check):.4f} ns over the corners differs "
                            f"from the finish metrics' {overall[check]:.4f} ns")
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))

    for (corner, check), value in sorted(slacks.items()):
        print(f"# {check} slack at {corner}: {value:.4f} ns", file=sys.stderr)
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as failure:
        print(f"flow bench: {failure}", file=sys.stderr)
        sys.exit(1)
