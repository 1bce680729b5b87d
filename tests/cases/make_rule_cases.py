#!/usr/bin/env python3
# ============================================================================
# make_rule_cases.py  small layouts for the rule check tests
# ============================================================================
"""Write the rule check cases into the folder given, by default beside this script:

    lub_19um.gds  lub_21um.gds  lub_no_contact.gds  lub_in_nwell.gds
    m1_space_0p21.gds  m1_space_0p23.gds  m1_short_run.gds  m1_narrow.gds
    m2_space_0p23.gds  m2_space_0p25.gds  m2_both_wide_0p23.gds
    m3_wide_0p59.gds  m3_wide_0p61.gds
    tm2_space_4p9.gds  tm2_space_5p1.gds
    two_tops.gds  garbled.gds  empty.gds

Run it with $PYTHON_EXE, which has the klayout module. The tests write the
cases afresh into a temporary folder, so no layout file is committed.
"""

import os
import sys

import klayout.db as db

HERE = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
DBU = 0.001

# SG13G2 GDS layer and datatype, typed from the kit's layer table
ACTIV = (1, 0)
NWELL = (31, 0)
NSD = (7, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write(name, boxes, tops=("TOP",)):
    """boxes: (layer, x1, y1, x2, y2) in um, all in the first top cell."""
    layout = db.Layout()
    layout.dbu = DBU
    cells = [layout.create_cell(top) for top in tops]
    for (number, datatype), x1, y1, x2, y2 in boxes:
        index = layout.layer(number, datatype)
        cells[0].shapes(index).insert(db.DBox(x1, y1, x2, y2))
    for cell in cells[1:]:
        cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(os.path.join(HERE, name))


# ---------------------------------------------------------------- LU.b
def n_active(x1, x2):
    return [(ACTIV, x1, 0, x2, 1), (NSD, x1 - 0.2, -0.2, x2 + 0.2, 1.2)]


def tie(x1, contact=True):
    boxes = [(ACTIV, x1, 0, x1 + 1, 1), (PSD, x1 - 0.2, -0.2, x1 + 1.2, 1.2)]
    if contact:
        boxes.append((CONT, x1 + 0.42, 0.42, x1 + 0.58, 0.58))
    return boxes


def latchup_cases():
    # The N+ strip is 2 um long and its near end is close to the tie, so only
    # its far end tells a 19 um from a 21 um reach.
    write("lub_19um.gds", n_active(0, 2) + tie(19))
    write("lub_21um.gds", n_active(0, 2) + tie(21))
    write("lub_no_contact.gds", n_active(0, 2) + tie(5, contact=False))
    write("lub_in_nwell.gds", n_active(0, 2) + [(NWELL, -1, -1, 3, 2)] + tie(40))


# ---------------------------------------------------------------- wide metal
def pair(layer, wide, long, space, thin, run):
    """A wide line from the origin along x, and a thin line above it over a run."""
    return [(layer, 0, 0, long, wide), (layer, 0, wide + space, run, wide + space + thin)]


def metal_cases():
    write("m1_space_0p21.gds", pair(METAL1, 0.5, 5, 0.21, 0.16, 5))
    write("m1_space_0p23.gds", pair(METAL1, 0.5, 5, 0.23, 0.16, 5))
    write("m1_short_run.gds", pair(METAL1, 0.5, 5, 0.21, 0.16, 0.8))
    write("m1_narrow.gds", pair(METAL1, 0.28, 5, 0.21, 0.16, 5))
    write("m2_space_0p23.gds", pair(METAL2, 0.5, 5, 0.23, 0.2, 5))
    write("m2_space_0p25.gds", pair(METAL2, 0.5, 5, 0.25, 0.2, 5))
    write("m2_both_wide_0p23.gds", pair(METAL2, 0.5, 5, 0.23, 0.5, 5))
    write("m3_wide_0p59.gds", pair(METAL3, 12, 12, 0.59, 0.5, 12))
    write("m3_wide_0p61.gds", pair(METAL3, 12, 12, 0.61, 0.5, 12))
    write("tm2_space_4p9.gds", pair(TOPMETAL2, 6, 60, 4.9, 2, 60))
    write("tm2_space_5p1.gds", pair(TOPMETAL2, 6, 60, 5.1, 2, 60))


# ---------------------------------------------------------------- broken inputs
def broken_cases():
    write("two_tops.gds", pair(METAL1, 0.5, 5, 0.23, 0.16, 5), tops=("TOP", "SPARE"))
    with open(os.path.join(HERE, "garbled.gds"), "wb") as handle:
        handle.write(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 4)
    open(os.path.join(HERE, "empty.gds"), "wb").close()


if __name__ == "__main__":
    latchup_cases()
    metal_cases()
    broken_cases()
