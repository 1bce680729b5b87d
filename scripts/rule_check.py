#!/usr/bin/env python3
# ============================================================================
# rule_check.py  latch-up and wide-metal spacing measured on a GDS
# ============================================================================
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

try:
    import klayout.db as db
except ImportError:
    print("rule_check: the klayout Python module is missing; run with $PYTHON_EXE")
    print("RULE CHECK ERROR")
    sys.exit(2)

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# ---------------------------------------------------------------- rule values
# SG13G2 Layout Rules, sections 5.16, 5.17, 5.25 and 7.2.
LATCHUP_DISTANCE = 20.0

# name, layer, space, width above, parallel run above (um)
WIDE_METAL = [
    ("M1.e",   "Metal1",    0.22, 0.30,  1.0),
    ("M1.f",   "Metal1",    0.60, 10.0, 10.0),
    *((f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)),
    *((f"M{n}.f", f"Metal{n}", 0.60, 10.0, 10.0) for n in range(2, 6)),
    ("TM2.bR", "TopMetal2", 5.00, 5.00, 50.0),
]

LAYERS = ["Activ", "NWell", "PWell.block", "nSD.block", "pSD", "Cont",
          "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# The 20 um circle is drawn inscribed, so a point up to 0.03 um short of the
# limit can still be flagged; it never lets a far point pass.
CIRCLE_POINTS = 64


class CheckError(Exception):
    pass


# ---------------------------------------------------------------- layer map
def layer_numbers(pdk_root):
    """GDS layer and datatype of each name in LAYERS, from the kit's layer properties."""
    path = os.path.join(pdk_root, LAYER_PROPERTIES)
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"layer map {path}: {error}")
    sources = {}
    for properties in tree.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source:
            sources[name.strip()] = source.strip()
    numbers = {}
    for layer in LAYERS:
        key = layer if "." in layer else f"{layer}.drawing"
        if key not in sources:
            raise CheckError(f"layer map {path}: no {key}")
        number, datatype = sources[key].split("@")[0].split("/")
        numbers[layer] = (int(number), int(datatype))
    return numbers


# ---------------------------------------------------------------- layout
def load(path, top_name, numbers):
    """Flattened, merged regions of the top cell, keyed by layer name."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise CheckError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable ({str(error).splitlines()[0]})")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"{path}: no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path}: {len(tops)} top cells, name one with --top")
        top = tops[0]

    regions = {}
    for name, (number, datatype) in numbers.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    if all(region.is_empty() for region in regions.values()):
        raise CheckError(f"{path}: cell {top.name} holds no shape on the checked layers")
    return top.name, layout.dbu, regions


# ---------------------------------------------------------------- LU.b
def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    points = [db.Point(round(radius * math.cos(i * step)), round(radius * math.sin(i * step)))
              for i in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latchup(regions, dbu):
    """Parts of N+ Activ in the substrate farther than LU.b from a contacted tie."""
    substrate_out = regions["NWell"] + regions["PWell.block"]
    n_active = regions["Activ"] - (regions["pSD"] + regions["nSD.block"])
    p_active = regions["Activ"] & regions["pSD"]
    n_substrate = n_active - substrate_out
    ties = (p_active - substrate_out).interacting(regions["Cont"])

    reach = ties.minkowski_sum(circle(LATCHUP_DISTANCE / dbu)).merged() if not ties.is_empty() else db.Region()
    far = (n_substrate - reach).merged()
    return [f"LU.b N+ area beyond {LATCHUP_DISTANCE:g} um of a substrate tie at "
            f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"
            for box in (polygon.bbox() for polygon in far.each())]


# ---------------------------------------------------------------- wide metal
def wide_metal(regions, dbu):
    """Spaces below each rule's value beside a line wider than its width, over a longer run."""
    violations = []
    for name, layer, space, width, run in WIDE_METAL:
        metal = regions[layer]
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.separation_check(
            wide, round(space / dbu), False, db.Region.Euclidian, None, round(run / dbu) + 1, None,
            False, db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
            db.Region.IgnoreProperties, db.Region.NeverIncludeZeroDistance)
        # Two wide lines report their gap once from each side.
        boxes = sorted({pair.bbox() for pair in pairs.each()}, key=lambda box: (box.left, box.bottom))
        for box in boxes:
            pair_space = min(box.width(), box.height()) * dbu
            violations.append(f"{name} {layer} space {pair_space:.3f} um < {space:g} um beside a line "
                              f"wider than {width:g} um at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
                              f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")
    return violations


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file holds more than one")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    arguments = parser.parse_args(argv)

    try:
        numbers = layer_numbers(arguments.pdk_root)
        top, dbu, regions = load(arguments.gds, arguments.top, numbers)
        latchup_violations = latchup(regions, dbu)
        metal_violations = wide_metal(regions, dbu)
    except CheckError as error:
        print(f"rule_check: {error}")
        print("RULE CHECK ERROR")
        return 2

    for line in latchup_violations + metal_violations:
        print(line)
    print(f"LU.b               {len(latchup_violations)} violations")
    print(f"wide-metal spacing {len(metal_violations)} violations")
    passed = not latchup_violations and not metal_violations
    print(f"RULE CHECK {'PASS' if passed else 'FAIL'} on {top} of {arguments.gds}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
