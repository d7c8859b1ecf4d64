"""Stock flow figures"""

import os
import re
import subprocess
import sys

from measure.wave import MeasureError, emit, main, run_dir

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
HEAD_KEYS = {"wall_s": float, "route_violations": int, "cells": int, "area_um2": float}
CORNER_KEYS = {"setup_slack_ns": float, "hold_slack_ns": float, "gating_checks": int,
               "latch_checks": int, "unchecked": int}
PERIOD_NS = 10.0


def value(key, text, kind):
    """One number of the report, of the kind its key needs."""
    pattern = r"[-+]?\d+" if kind is int else NUMBER
    if not re.fullmatch(pattern, text):
        raise MeasureError(f"unparsed value of {key}: {text[:40]}")
    return kind(text)


def parse_report(text):
    """Head figures and each corner's figures from the report of flow/run.py."""
    head = {}
    corners = {}
    current = head
    keys = HEAD_KEYS
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("flow:"):
            continue
        fields = line.split()
        if fields[0] == "corner" and len(fields) == 2:
            if fields[1] not in CORNERS:
                raise MeasureError(f"unknown corner {fields[1]}")
            if fields[1] in corners:
                raise MeasureError(f"corner {fields[1]} listed twice")
            current = corners[fields[1]] = {}
            keys = CORNER_KEYS
            continue
        if len(fields) != 2 or fields[0] not in keys:
            raise MeasureError(f"unparsed line: {line[:60]}")
        if fields[0] in current:
            raise MeasureError(f"{fields[0]} given twice")
        current[fields[0]] = value(fields[0], fields[1], keys[fields[0]])

    missing = [key for key in HEAD_KEYS if key not in head]
    if missing:
        raise MeasureError(f"report lacks {', '.join(missing)}")
    for corner in CORNERS:
        if corner not in corners:
            raise MeasureError(f"report has no section for the {corner} corner")
        missing = [key for key in CORNER_KEYS if key not in corners[corner]]
        if missing:
            raise MeasureError(f"{corner} corner lacks {', '.join(missing)}")
    return {"head": head, "corners": corners}


def figures(report):
    """Violations and the worst slack over both corners, after the checks that make them count."""
    for corner, found in report["corners"].items():
        if found["unchecked"] != 0:
            raise MeasureError(f"{corner}: {found['unchecked']} items unclocked or unconstrained")
        if found["gating_checks"] == 0 or found["latch_checks"] == 0:
            raise MeasureError(f"{corner}: the latch clock gates were not timed")
        # OpenSTA gives a huge slack where no path is constrained
        for key in ("setup_slack_ns", "hold_slack_ns"):
            if abs(found[key]) > PERIOD_NS:
                raise MeasureError(f"{corner}: {key} of {found[key]} is beyond one period")
    corners = report["corners"].values()
    return {
        "route_violations": report["head"]["route_violations"],
        "setup_slack_ns": min(found["setup_slack_ns"] for found in corners),
        "hold_slack_ns": min(found["hold_slack_ns"] for found in corners),
    }


def run_flow(folder):
    """Run flow/run.py into the folder and return its report."""
    print(f"flow: running the stock flow in {folder}", flush=True)
    os.makedirs(folder, exist_ok=True)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "run.py"), folder],
                            cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise MeasureError("flow/run.py failed: " + " | ".join(tail))
    path = os.path.join(folder, "flow_report.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no report")
    with open(path) as handle:
        return parse_report(handle.read())


def measure():
    folder = os.path.join(run_dir(), "flow")
    report = run_flow(folder)
    head = report["head"]
    print(f"flow: {head['cells']} cells, {head['area_um2']:.0f} um2, {head['wall_s']:.0f} s")
    for corner, found in report["corners"].items():
        print(f"flow: {corner}: setup {found['setup_slack_ns']:.3f} ns, hold {found['hold_slack_ns']:.3f} ns,"
              f" {found['gating_checks']} gating and {found['latch_checks']} latch checks")
    result = figures(report)
    emit("route_violations", result["route_violations"])
    emit("setup_slack_ns", result["setup_slack_ns"])
    emit("hold_slack_ns", result["hold_slack_ns"])


if __name__ == "__main__":
    main(measure)
