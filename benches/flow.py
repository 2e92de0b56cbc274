"""Flow bench of pll_ctrl."""

import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
STAGE_PATH = pathlib.Path("ihp-sg13g2") / "pll_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STEP_LIMIT = 38 * 60

# Slacks past this are the timer's "no path", not a figure
UNCONSTRAINED_NS = 1e3

# Both reports round to 0.1 ps or finer
WORST_TOLERANCE_NS = 0.001

METRICS = {"worst_setup_ns": "finish__timing__setup__ws",
           "worst_hold_ns": "finish__timing__hold__ws",
           "cells": "finish__design__instance__count__stdcell",
           "cell_area_um2": "finish__design__instance__area__stdcell",
           "core_area_um2": "finish__design__core__area",
           "utilisation": "finish__design__instance__utilization"}

CORNER_LINE = re.compile(r"^(\w+) (setup|hold) (\S+)$")
VIOLATION_LINE = re.compile(r"^\s*violation type:\s*\S")
BBOX_LINE = re.compile(r"^\s*bbox = \(")
ROUTE_TOTAL = re.compile(r"DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ANTENNA_NETS = re.compile(r"ANT-0002\] Found (\d+) net violations\.?\s*$")
ANTENNA_PINS = re.compile(r"ANT-0001\] Found (\d+) pin violations\.?\s*$")


class FlowError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}")
    return value


def slack(text, what):
    value = number(text, what)
    if abs(value) >= UNCONSTRAINED_NS:
        raise FlowError(f"{what} is {text}, so no path was timed")
    return value


def parse_corner_slack(text):
    """Worst setup and hold slack of each corner, from the corner report."""
    slacks = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = CORNER_LINE.match(line)
        if not match:
            raise FlowError(f"unparsed corner slack line: {line!r}")
        corner, check, value = match.groups()
        if corner not in CORNERS:
            raise FlowError(f"unknown corner {corner!r} in the corner slack report")
        if (corner, check) in slacks:
            raise FlowError(f"{corner} {check} slack is reported twice")
        slacks[corner, check] = slack(value, f"{corner} {check} slack")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError("corner slack report lacks " + ", ".join(missing))
    return slacks


def parse_metrics(text):
    """Worst slacks over all corners and the design's size, from the flow's final metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("final metrics are not a table")
    missing = [key for key in METRICS.values() if key not in metrics]
    if missing:
        raise FlowError("final metrics lack " + ", ".join(missing))
    found = {name: number(metrics[key], key) for name, key in METRICS.items()}
    for check in CHECKS:
        slack(found[f"worst_{check}_ns"], METRICS[f"worst_{check}_ns"])
    return found


def check_worst(slacks, metrics):
    """The corners' worst slack must be the one the flow reports."""
    for check in CHECKS:
        lowest = min(slacks[corner, check] for corner in CORNERS)
        worst = metrics[f"worst_{check}_ns"]
        if abs(lowest - worst) > WORST_TOLERANCE_NS:
            raise FlowError(f"worst {check} slack of the corners is {lowest:.4f} ns but the final metrics "
                            f"give {worst:.4f} ns")


def count_route_drc(text):
    """Violations listed in the detailed router's DRC report."""
    violations = sum(1 for line in text.splitlines() if VIOLATION_LINE.match(line))
    boxes = sum(1 for line in text.splitlines() if BBOX_LINE.match(line))
    if boxes != violations:
        raise FlowError(f"DRC report lists {violations} violations but {boxes} locations")
    if violations == 0 and text.strip():
        raise FlowError("DRC report has text but no violation in it")
    return violations


def last_count(pattern, text, what):
    counts = [int(match.group(1)) for match in map(pattern.search, text.splitlines()) if match]
    if not counts:
        raise FlowError(f"route log has no {what}")
    return counts[-1]


def parse_route_log(text):
    """Final DRC total and antenna violations from the route log."""
    drc = last_count(ROUTE_TOTAL, text, "violation total")
    nets = last_count(ANTENNA_NETS, text, "antenna net count")
    pins = last_count(ANTENNA_PINS, text, "antenna pin count")
    return drc, nets, pins


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def judge(work):
    """Figures of a finished run in the work folder."""
    reports = work / "reports" / STAGE_PATH
    logs = work / "logs" / STAGE_PATH

    slacks = parse_corner_slack(read(reports / "6_corner_slack.rpt"))
    metrics = parse_metrics(read(logs / "6_report.json"))
    check_worst(slacks, metrics)

    listed = count_route_drc(read(reports / "5_route_drc.rpt"))
    drc, antenna_nets, antenna_pins = parse_route_log(read(logs / "5_2_route.log"))
    if listed != drc:
        raise FlowError(f"DRC report lists {listed} violations but the router counted {drc}")
    read(reports / "drt_antennas.log")

    figures = {f"{check}_slack_{corner}_ns": slacks[corner, check] for corner in CORNERS for check in CHECKS}
    figures["route_drc"] = drc
    figures["antenna_nets"] = antenna_nets
    figures["antenna_pins"] = antenna_pins
    figures["violations"] = drc + antenna_nets
    return figures, metrics


def run_flow(work):
    print(f"flow: running {RUN_SCRIPT.relative_to(ROOT)} into {work}", flush=True)
    log = work.parent / f"{work.name}.log"
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(["sh", RUN_SCRIPT, work], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                timeout=STEP_LIMIT)
    minutes = (time.monotonic() - start) / 60
    if result.returncode != 0:
        tail = log.read_text().strip().splitlines()[-15:]
        raise FlowError(f"the flow failed with code {result.returncode} after {minutes:.1f} min (see {log}):\n"
                        + "\n".join(tail))
    print(f"flow: finished in {minutes:.1f} min", flush=True)
    return minutes


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"

    minutes = run_flow(work)
    figures, size = judge(work)

    print(f"flow: {size['cells']} cells, {size['cell_area_um2']:.0f} um2 of cells in {size['core_area_um2']:.0f} um2 "
          f"of core ({100 * size['utilisation']:.1f}%)", flush=True)
    for corner in CORNERS:
        print(f"flow: {corner} library, setup slack {figures[f'setup_slack_{corner}_ns']:.3f} ns, "
              f"hold slack {figures[f'hold_slack_{corner}_ns']:.3f} ns", flush=True)
    print(f"flow: {figures['route_drc']} routing DRC violations, {figures['antenna_nets']} antenna nets "
          f"({figures['antenna_pins']} pins)", flush=True)

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cells = {int(size['cells'])}")
    print(f"core_area_um2 = {size['core_area_um2']}")
    print(f"minutes = {minutes:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
