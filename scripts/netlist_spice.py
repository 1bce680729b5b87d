#!/usr/bin/env python3
# ============================================================================
# netlist_spice.py  Yosys JSON gate netlist to SPICE subcircuit
# ============================================================================
"""Write one .subckt from a Yosys JSON netlist of kit standard cells.

Cell pins are connected by name, in the order of the kit's SPICE
subcircuits, with VDD and VSS appended to the top-level ports.
"""

import argparse
import json
import re
import sys

SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit subcircuits
# ----------------------------------------------------------------------------

def read_subckt_ports(path):
    """Map each subcircuit name in a SPICE file to its port list."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error}")

    # continuation lines
    text = re.sub(r"\n\+", " ", text)

    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError(f"no .subckt found in {path}")
    return ports


# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------

def clean(name):
    return re.sub(r"_+", "_", re.sub(r"[^A-Za-z0-9_]", "_", name)).strip("_") or "n"


def bit_names(name, width):
    if width == 1:
        return [name]
    return [f"{name}{index}" for index in range(width)]


def port_bit_index(info, position):
    offset = info.get("offset", 0)
    if info.get("upto"):
        return offset + len(info["bits"]) - 1 - position
    return offset + position


def name_nets(module):
    """Name every net bit: ports first, then public wires, then by number."""
    names = {}
    used = set(SUPPLIES)

    for port, info in module["ports"].items():
        width = len(info["bits"])
        for position, bit in enumerate(info["bits"]):
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to constant '{bit}'; use a tie cell")
            index = port_bit_index(info, position)
            name = port if width == 1 else f"{port}{index}"
            if name in SUPPLIES:
                raise NetlistError(f"port {port} clashes with supply {name}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} are one net; a subcircuit cannot short two ports")
            names[bit] = name
            used.add(name)

    for wire, info in module.get("netnames", {}).items():
        if info.get("hide_name"):
            continue
        width = len(info["bits"])
        for position, bit in enumerate(info["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            name = clean(wire) if width == 1 else f"{clean(wire)}_{port_bit_index(info, position)}"
            if name in used:
                name = f"{name}_{bit}"
            names[bit] = name
            used.add(name)

    return names, used


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

def cell_directions(design, cell):
    directions = dict(cell.get("port_directions", {}))
    library = design["modules"].get(cell["type"])
    if library:
        for port, info in library.get("ports", {}).items():
            directions.setdefault(port, info.get("direction"))
    return directions


def pick_top(design, top):
    modules = design.get("modules")
    if not isinstance(modules, dict):
        raise NetlistError("input has no 'modules' object")
    if top:
        if top not in modules:
            raise NetlistError(f"module {top} not in netlist")
        return top
    tops = [name for name, module in modules.items() if module.get("attributes", {}).get("top")]
    if len(tops) != 1:
        raise NetlistError("cannot tell the top module; give --top")
    return tops[0]


def convert(design, subckts, top=None, title=None):
    top = pick_top(design, top)
    module = design["modules"][top]
    if not module.get("ports"):
        raise NetlistError(f"module {top} has no ports")
    if not module.get("cells"):
        raise NetlistError(f"module {top} has no cells")

    names, used = name_nets(module)

    def net(bit):
        if isinstance(bit, str):
            raise NetlistError(f"constant '{bit}' on a cell pin; map constants to tie cells")
        if bit not in names:
            name = f"n{bit}"
            while name in used:
                name += "_"
            names[bit] = name
            used.add(name)
        return names[bit]

    port_list = []
    for port, info in module["ports"].items():
        port_list += [names[bit] for bit in info["bits"]]
    port_list += list(SUPPLIES)

    lines = []
    if title:
        rule = "* " + "=" * 76
        lines += [rule, f"* {title}", rule, ""]
    lines.append(".subckt " + " ".join([top] + port_list))

    instances = set()
    hidden = 0
    for cell_name, cell in module["cells"].items():
        kind = cell.get("type", "")
        if kind not in subckts:
            raise NetlistError(f"cell {cell_name} of type {kind} has no subcircuit in the cell library")
        if cell.get("hide_name"):
            hidden += 1
            instance = f"Xg{hidden}"
        else:
            instance = "X" + clean(cell_name)
        while instance in instances:
            instance += "_"
        instances.add(instance)

        connections = cell.get("connections", {})
        directions = cell_directions(design, cell)
        pins = subckts[kind]
        for pin in connections:
            if pin not in pins:
                raise NetlistError(f"pin {pin} of {cell_name} ({kind}) is not a port of its subcircuit")

        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {cell_name} is {len(bits)} bits wide")
                nodes.append(net(bits[0]))
            elif directions.get(pin) == "output":
                open_node = f"{instance[1:]}_{pin}_open"
                used.add(open_node)
                nodes.append(open_node)
            else:
                raise NetlistError(f"input pin {pin} of {cell_name} ({kind}) is not connected")
        lines.append(" ".join([instance] + nodes + [kind]))

    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="Yosys write_json netlist")
    parser.add_argument("--cells", required=True, help="SPICE file of the cell subcircuits")
    parser.add_argument("--top", help="module to write (default: the one marked top)")
    parser.add_argument("--title", help="comment line above the subcircuit")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    arguments = parser.parse_args(argv)

    try:
        with open(arguments.json) as handle:
            design = json.load(handle)
        text = convert(design, read_subckt_ports(arguments.cells), arguments.top, arguments.title)
    except (OSError, ValueError, KeyError, TypeError, NetlistError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1

    with open(arguments.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
