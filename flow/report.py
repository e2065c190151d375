#!/usr/bin/env python3
#------------------------------------------------------------------------------
# report.py          route and timing figures of the stock flow
#------------------------------------------------------------------------------
"""Prints the flow's figures from a finished work folder.

Nothing is printed, and the exit code is 1, when a report is missing or
garbled, no path was timed, or a slack is not finite.
"""

import math
import os
import re
import sys

CORNERS = ["slow", "fast"]
DESIGN = os.path.join("ihp-sg13g2", "aaf_ctrl", "base")

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
MARKER = re.compile(r"^\s*violation type:", re.MULTILINE)
# one path to each output: sw1 sw2 sw4 pc pcb ena enb
ENDPOINTS = 7
TIMING = re.compile(r"^(paths|slack)_(max|min) = (\S+)$", re.MULTILINE)
DERATE = re.compile(r"^set_timing_derate\b(.*)$", re.MULTILINE)


class FlowError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


# ---------------------------------------------------------------------------
# routing
# ---------------------------------------------------------------------------

def route_violations(route_log, drc_report):
    """The larger of the router's last count and the markers in its report."""
    counts = ROUTE_COUNT.findall(route_log)
    if not counts:
        raise FlowError("the route log holds no violation count")
    markers = len(MARKER.findall(drc_report))
    return max(int(counts[-1]), markers)


# ---------------------------------------------------------------------------
# timing
# ---------------------------------------------------------------------------

def corner_slack(log):
    """Worst setup and hold slack in ns from one corner's timing log."""
    found = {}
    for kind, check, value in TIMING.findall(log):
        key = (kind, check)
        if key in found:
            raise FlowError(f"{kind}_{check} printed twice")
        found[key] = value
    slack = {}
    for check in ("max", "min"):
        paths = found.get(("paths", check))
        if paths is None or not paths.isdigit():
            raise FlowError(f"no count of timed {check} paths")
        if int(paths) == 0:
            raise FlowError(f"no {check} path is timed")
        if int(paths) != ENDPOINTS:
            raise FlowError(f"{paths} {check} paths timed, one to each of the "
                            f"{ENDPOINTS} outputs expected")
        try:
            value = float(found[("slack", check)])
        except (KeyError, ValueError):
            raise FlowError(f"no {check} slack in the log") from None
        if not math.isfinite(value):
            raise FlowError(f"{check} slack is {value}")
        slack[check] = value
    return slack["max"], slack["min"]


def derate_pct(sdc):
    """Smallest on-chip derate, in percent, of the constraints as applied."""
    early = []
    late = []
    for arguments in DERATE.findall(sdc):
        words = arguments.split()
        try:
            factor = float(words[-1])
        except (IndexError, ValueError):
            raise FlowError(f"unread derate: set_timing_derate{arguments}") from None
        if "-early" in words:
            early.append(1.0 - factor)
        if "-late" in words:
            late.append(factor - 1.0)
        if "-early" not in words and "-late" not in words:
            raise FlowError(f"derate with neither -early nor -late: {arguments.strip()}")
    if not early or not late:
        raise FlowError("no early and late derate in the applied constraints")
    return round(100.0 * min(early + late), 6)


# ---------------------------------------------------------------------------
# work folder
# ---------------------------------------------------------------------------

def figures(work):
    logs = os.path.join(work, "logs", DESIGN)
    reports = os.path.join(work, "reports", DESIGN)
    result = {"route_violations": route_violations(
        read_text(os.path.join(logs, "5_2_route.log")),
        read_text(os.path.join(reports, "5_route_drc.rpt")))}

    derates = [derate_pct(read_text(os.path.join(work, f"applied_{corner}.sdc")))
               for corner in CORNERS]
    result["derate_pct"] = min(derates)

    for corner in CORNERS:
        setup, hold = corner_slack(read_text(os.path.join(work, f"timing_{corner}.log")))
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: report.py WORK", file=sys.stderr)
        return 2
    try:
        if not os.path.isfile(os.path.join(argv[0], "results", DESIGN, "6_final.odb")):
            raise FlowError("the flow left no 6_final.odb")
        result = figures(argv[0])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
