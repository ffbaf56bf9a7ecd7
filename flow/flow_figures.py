#!/usr/bin/env python3
"""Figures of the code register's OpenROAD run"""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
FLOW_PATH = Path("sky130hd") / "bisq_ctrl" / "base"


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def drc_markers(text):
    """Count the markers of a detailed-route DRC report, which is empty when clean"""
    lines = [line for line in text.splitlines() if line.strip()]
    count = sum(1 for line in lines if line.startswith("violation type:"))
    if lines and count == 0:
        raise ReportError("DRC report holds no violation entries but is not empty")
    return count


def route_log_counts(text):
    """Return the last routing DRC count and the last antenna net count of the route log"""
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not drc:
        raise ReportError("route log has no final violation count")
    if not antenna:
        raise ReportError("route log has no antenna check")
    return int(drc[-1]), int(antenna[-1])


def corner_slacks(text):
    """Read 'corner check slack' lines into a dictionary keyed by (corner, check)"""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in CHECKS:
            raise ReportError(f"unreadable slack line {number}: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ReportError(f"unreadable slack on line {number}: {line!r}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"unconstrained slack on line {number}: {line!r}")
        slacks[(fields[0], fields[1])] = value
    return slacks


def worst_slacks(slacks):
    """Worst setup and hold slack over the slow and fast corners"""
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError("no slack for " + ", ".join(missing))
    return tuple(min(slacks[(corner, check)] for corner in CORNERS) for check in CHECKS)


def check_derate(text):
    for line in DERATES:
        if line not in text:
            raise ReportError(f"final SDC lacks '{line}'")


def figures(reports, logs, results):
    markers = drc_markers(read(Path(reports) / "5_route_drc.rpt"))
    drc, antenna = route_log_counts(read(Path(logs) / "5_2_route.log"))
    if drc != markers:
        raise ReportError(f"route log counts {drc} DRC violations, its report {markers}")
    check_derate(read(Path(results) / "6_final.sdc"))
    slacks = corner_slacks(read(Path(reports) / "6_corner_slack.rpt"))
    setup, hold = worst_slacks(slacks)
    return {
        "drc": drc,
        "antenna": antenna,
        "slacks": slacks,
        "violations": drc + antenna,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK_HOME", file=sys.stderr)
        return 2
    work = Path(argv[1])
    try:
        found = figures(*(work / folder / FLOW_PATH for folder in ("reports", "logs", "results")))
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    # Print each corner, then the figures
    for (corner, check), value in sorted(found["slacks"].items()):
        print(f"{corner} corner {check} slack {value:.4f} ns")
    print(f"routing DRC {found['drc']}, antenna nets {found['antenna']}")
    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
