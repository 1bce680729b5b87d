#!/usr/bin/env python3
# ============================================================================
# flow_report.py  figures of the sequencer's OpenROAD flow
# ============================================================================
"""Read the routed sequencer's figures from the flow's own reports.

Slacks come from the report_checks paths that the final stage writes at
each Liberty corner (6_setup_slow.rpt and so on), the worst path of each
group, and the figure is the least of them.  Violations come from the
detailed router's metrics, areas from the final stage's metrics.

Setup and hold times at the input pins come from the worst path of each
input group (6_setup_slow_A.rpt and so on), against the clock period and
input delays read from the SDC file.
"""

import argparse
import json
import os
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = (("setup", "max"), ("hold", "min"))
INPUT_GROUPS = ("A", "D", "WEN", "CSN", "SPD")

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
KEPT_CELL = re.compile(r"\(\*\s*keep\s*\*\)\s*(sg13g2_\w+)\s+(\w+)\s*\(")
GENERATE_LOOP = re.compile(
    r"for\s*\(\s*genvar\s+(?P<index>\w+)\s*=\s*(?P<first>\d+)\s*;\s*(?P=index)\s*<\s*"
    r"(?P<last>\d+)\s*;[^)]*\)\s*begin\s*:\s*(?P<label>\w+)")
NETLIST_CELL = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\(", re.MULTILINE)
CLOCK_EDGE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)\s+clock (\S+) \((rise|fall) edge\)\s*$",
                        re.MULTILINE)
EXTERNAL_DELAY = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+-?\d+(?:\.\d+)?\s+[v^]\s+input external delay\s*$",
                            re.MULTILINE)
SDC_NUMBER = re.compile(r"^-?\d+(?:\.\d+)?$")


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


# ---------------------------------------------------------------- constraints
def tcl_words(line, path):
    """Words of one Tcl command, with bracketed and braced words kept whole."""
    words, word, depth = [], "", 0
    for character in line:
        if character in "[{":
            depth += 1
        elif character in "]}":
            depth -= 1
        if character.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += character
    if depth != 0:
        raise ReportError(f"{path}: unbalanced brackets in {line}")
    if word:
        words.append(word)
    return words


def port_names(word, path):
    match = re.fullmatch(r"\[get_ports\s+(.*)\]", word)
    if not match:
        raise ReportError(f"{path}: input delay on {word}, not on named ports")
    return match.group(1).strip("{}").split()


def option_value(words, option, path):
    if words.count(option) != 1 or words.index(option) + 1 >= len(words):
        raise ReportError(f"{path}: {words[0]} needs one {option}")
    return words[words.index(option) + 1]


def number(word, path):
    if not SDC_NUMBER.match(word):
        raise ReportError(f"{path}: {word} is not a number")
    return float(word)


def sdc_timing(path):
    """Clock periods, and the clock and max and min input delay of each port."""
    if not os.path.isfile(path):
        raise ReportError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().replace("\\\n", " ").splitlines()

    variables, periods, delays = {}, {}, {}
    for line in lines:
        if line.strip().startswith("#"):
            continue
        words = tcl_words(line.strip(), path)
        if not words:
            continue
        if words[0] == "set" and len(words) == 3:
            variables[words[1]] = words[2]
            continue
        if words[0] not in ("create_clock", "set_input_delay"):
            continue

        for index, word in enumerate(words):
            for name in re.findall(r"\$(\w+)", word):
                if name not in variables:
                    raise ReportError(f"{path}: ${name} is not set")
                word = word.replace(f"${name}", variables[name])
            words[index] = word

        if words[0] == "create_clock":
            name = option_value(words, "-name", path)
            periods[name] = number(option_value(words, "-period", path), path)
            continue

        unsupported = {"-rise", "-fall", "-clock_fall", "-add_delay", "-reference_pin"} & set(words)
        if unsupported:
            raise ReportError(f"{path}: set_input_delay with {' '.join(sorted(unsupported))}")
        clock = option_value(words, "-clock", path)
        kinds = [kind for kind in ("max", "min") if f"-{kind}" in words] or ["max", "min"]
        value = number(words[-2], path)
        for port in port_names(words[-1], path):
            entry = delays.setdefault(port, {})
            if entry.get("clock", clock) != clock:
                raise ReportError(f"{path}: {port} has input delays on two clocks")
            entry["clock"] = clock
            for kind in kinds:
                entry[kind] = value
    return periods, delays


def group_timing(periods, delays, group, path):
    """Clock, period and max and min input delay of one input group."""
    entries = [delays[port] for port in (group, f"{group}[*]") if port in delays]
    if len(entries) != 1:
        raise ReportError(f"{path}: no single input delay for {group}")
    entry = entries[0]
    if "max" not in entry or "min" not in entry:
        raise ReportError(f"{path}: {group} lacks a max or a min input delay")
    if entry["clock"] not in periods:
        raise ReportError(f"{path}: {group} is timed to {entry['clock']}, which has no create_clock")
    return entry["clock"], periods[entry["clock"]], entry["max"], entry["min"]


# ---------------------------------------------------------------- input pins
def input_slack(path, corner, delay, group, clock, capture, external):
    """Worst slack from one input group's ports.

    Every path must start at the group with the SDC's input delay, launch at
    0 and capture at the given edge, or the pin times would not follow.
    """
    slack = worst_slack(path, corner, delay)
    with open(path) as handle:
        text = handle.read()

    for block in re.split(r"^Startpoint:", text, flags=re.MULTILINE)[1:]:
        start = block.split()[0]
        if start != group and not re.fullmatch(re.escape(group) + r"\[\d+\]", start):
            raise ReportError(f"{path}: path from {start}, not from {group}")
        externals = EXTERNAL_DELAY.findall(block)
        if len(externals) != 1 or abs(float(externals[0]) - external) > 1e-4:
            raise ReportError(f"{path}: input delay of {start} is not the {external} of the SDC")
        edges = CLOCK_EDGE.findall(block)
        if len(edges) != 2:
            raise ReportError(f"{path}: path from {start} lacks its launch and capture edges")
        (_, launch, launch_clock, launch_sense), (_, captured, capture_clock, capture_sense) = edges
        if {launch_clock, capture_clock} != {clock} or {launch_sense, capture_sense} != {"rise"}:
            raise ReportError(f"{path}: path from {start} is not timed on rising edges of {clock}")
        if abs(float(launch)) > 1e-4 or abs(float(captured) - capture) > 1e-4:
            raise ReportError(f"{path}: path from {start} launches at {launch} and captures at {captured}")
    return slack


def pin_times(reports, sdc):
    """Setup and hold time at the pins of each input group and corner."""
    periods, delays = sdc_timing(sdc)
    result = {}
    for corner in CORNERS:
        for group in INPUT_GROUPS:
            clock, period, latest, earliest = group_timing(periods, delays, group, sdc)
            setup = input_slack(os.path.join(reports, f"6_setup_{corner}_{group}.rpt"),
                                corner, "max", group, clock, period, latest)
            hold = input_slack(os.path.join(reports, f"6_hold_{corner}_{group}.rpt"),
                               corner, "min", group, clock, 0.0, earliest)
            result[f"setup_ns_{corner}_{group}"] = period - latest - setup
            result[f"hold_ns_{corner}_{group}"] = earliest - hold
    return result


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
def figures(logs, reports, rtl=None, netlist=None, sdc=None):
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
    if sdc:
        result.update(pin_times(reports, sdc))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--logs", required=True, help="flow's log folder")
    parser.add_argument("--reports", required=True, help="flow's report folder")
    parser.add_argument("--rtl", help="RTL with the (* keep *) cells")
    parser.add_argument("--netlist", help="final netlist (6_final.v)")
    parser.add_argument("--sdc", help="constraints with the clock period and input delays")
    arguments = parser.parse_args(argv)

    try:
        result = figures(arguments.logs, arguments.reports,
                         arguments.rtl, arguments.netlist, arguments.sdc)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif name.startswith(("setup_ns_", "hold_ns_")):
            print(f"{name} = {value:.3f}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
