#!/usr/bin/env python3
# ============================================================================
# flow_report.py  figures of the sequencer's OpenROAD flow
# ============================================================================
"""Read the routed sequencer's figures from the flow's own reports.

Slacks come from the report_checks paths that the final stage writes at
each Liberty corner (6_setup_slow.rpt and so on), the worst path of each
group, and the figure is the least of them.  Violations come from the
detailed router's metrics, areas from the final stage's metrics.
"""

import argparse
import json
import os
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = (("setup", "max"), ("hold", "min"))

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
KEPT_CELL = re.compile(r"\(\*\s*keep\s*\*\)\s*(sg13g2_\w+)\s+(\w+)\s*\(")
GENERATE_LOOP = re.compile(
    r"for\s*\(\s*genvar\s+(?P<index>\w+)\s*=\s*(?P<first>\d+)\s*;\s*(?P=index)\s*<\s*"
    r"(?P<last>\d+)\s*;[^)]*\)\s*begin\s*:\s*(?P<label>\w+)")
NETLIST_CELL = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\(", re.MULTILINE)


class ReportError(Exception):
    pass


# ---------------------------------------------------------------- slacks
def worst_slack(path, corner, delay):
    """Least slack of the paths in one report_checks file."""
    if not os.path.isfile(path):
        raise ReportError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()

    starts = text.count("Startpoint:")
    slacks = []
    for line in text.splitlines():
        match = SLACK_LINE.match(line)
        if match:
            value = float(match.group(1))
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"{path}: slack {value} marked {match.group(2)}")
            slacks.append(value)

    if not slacks:
        raise ReportError(f"{path}: no path slack")
    if starts != len(slacks):
        raise ReportError(f"{path}: {starts} paths but {len(slacks)} slacks")

    corners = re.findall(r"^Corner:\s*(\S+)", text, re.MULTILINE)
    if len(corners) != starts or set(corners) != {corner}:
        raise ReportError(f"{path}: paths are not all at corner {corner}")
    types = re.findall(r"^Path Type:\s*(\S+)", text, re.MULTILINE)
    if len(types) != starts or set(types) != {delay}:
        raise ReportError(f"{path}: paths are not all {delay} paths")

    return min(slacks)


# ---------------------------------------------------------------- metrics
def metric(path, key):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: missing")
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except ValueError as error:
        raise ReportError(f"{path}: {error}")
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: no number under {key}")
    return value


# ---------------------------------------------------------------- kept cells
def kept_names(text):
    """(master, final name) of every (* keep *) kit cell in the RTL."""
    loops = []
    for loop in GENERATE_LOOP.finditer(text):
        end = re.compile(r"\bend\b").search(text, loop.end())
        if not end:
            raise ReportError(f"generate block {loop.group('label')} has no end")
        loops.append((loop.end(), end.start(), loop))

    names = []
    for cell in KEPT_CELL.finditer(text):
        master, name = cell.groups()
        inside = [loop for start, stop, loop in loops if start <= cell.start() < stop]
        if inside:
            loop = inside[0]
            names += [(master, f"{loop.group('label')}[{index}].{name}")
                      for index in range(int(loop.group("first")), int(loop.group("last")))]
        else:
            names.append((master, name))
    return names


def check_kept(rtl, netlist):
    """Every (* keep *) kit cell of the RTL is in the final netlist, unchanged."""
    for path in (rtl, netlist):
        if not os.path.isfile(path):
            raise ReportError(f"{path}: missing")
    with open(rtl) as handle:
        kept = kept_names(handle.read())
    with open(netlist) as handle:
        placed = {name.lstrip("\\"): master
                  for master, name in NETLIST_CELL.findall(handle.read())}
    if not kept:
        raise ReportError(f"{rtl}: no kept cell")

    for master, name in kept:
        if name not in placed:
            raise ReportError(f"{netlist}: kept cell {name} is gone")
        if placed[name] != master:
            raise ReportError(f"{netlist}: kept cell {name} is {placed[name]}, not {master}")
    return len(kept)


# ---------------------------------------------------------------- main
def figures(logs, reports, rtl=None, netlist=None):
    result = {}
    result["route_violations"] = metric(
        os.path.join(logs, "5_2_route.json"), "detailedroute__route__drc_errors")
    for corner in CORNERS:
        for check, delay in CHECKS:
            path = os.path.join(reports, f"6_{check}_{corner}.rpt")
            result[f"{check}_slack_{corner}_ns"] = worst_slack(path, corner, delay)
    final = os.path.join(logs, "6_report.json")
    result["area_um2"] = metric(final, "finish__design__die__area")
    result["cell_area_um2"] = metric(final, "finish__design__instance__area__stdcell")
    if rtl and netlist:
        result["kept_cells"] = check_kept(rtl, netlist)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--logs", required=True, help="flow's log folder")
    parser.add_argument("--reports", required=True, help="flow's report folder")
    parser.add_argument("--rtl", help="RTL with the (* keep *) cells")
    parser.add_argument("--netlist", help="final netlist (6_final.v)")
    arguments = parser.parse_args(argv)

    try:
        result = figures(arguments.logs, arguments.reports,
                         arguments.rtl, arguments.netlist)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
