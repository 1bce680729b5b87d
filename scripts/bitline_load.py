#!/usr/bin/env python3
# ============================================================================
# bitline_load.py  extracted bitline wiring of the column slice
# ============================================================================
"""Sum the wiring capacitance on BL in an extracted column netlist.

The replica bitline carries real cells and periphery but no drawn wire, so it
takes this sum as its wire load.
"""

import argparse
import pathlib
import re
import sys

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def wiring(netlist_text, net):
    """Capacitance from net to every other net, in farads."""
    total, found = 0.0, False
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise ValueError(f"unreadable capacitor line: {line}")
        if net in fields[1:3] and fields[1] != fields[2]:
            total += value(fields[3])
            found = True
    if not found:
        raise ValueError(f"no capacitor on {net}")
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("-o", "--output", type=pathlib.Path, required=True)
    args = parser.parse_args()
    try:
        text = args.netlist.read_text()
        if ".subckt column" not in text.lower():
            raise ValueError("no column subcircuit")
        farads = wiring(text, "BL")
    except (OSError, ValueError) as error:
        sys.exit(f"bitline_load: {args.netlist}: {error}")
    args.output.write_text(
        "* ============================================================================\n"
        "* bitline_load.sp  extracted bitline wiring of the column slice\n"
        "* ============================================================================\n"
        "* Written by scripts/bitline_load.py from the extracted column slice;\n"
        "* make bitline-load writes it again after a layout change.\n"
        f".param bitline_wire = {farads * 1e15:.2f}f\n")
    print(f"bitline_load: BL wiring {farads * 1e15:.2f} fF")


if __name__ == "__main__":
    main()
