#!/usr/bin/env python3
# ============================================================================
# column_slice.py  draws one bit column of wramlet
# ============================================================================
"""Draw the column slice: 16 bitcells, precharge, write driver and sense amp.

    $PYTHON_EXE layout/column_slice.py [-o build/layout/column_slice.gds]

Device sizes and nets are read from the block schematics in spice/, so a
size changed there is drawn on the next run. The tables below only place
the periphery devices.
"""
import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# ============================================================================
# Layers
# ============================================================================
# GDS numbers of the kit's layer map (libs.tech/klayout/tech/sg13g2.map)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

GRID = 0.005

# ============================================================================
# Periphery placement
# ============================================================================
# Rows are filled left to right; a device is (schematic name, flipped).
# Flipped puts the source on the left, and a name of None leaves the slot
# empty. Blocks are stacked upwards from the sense amp, so the bitline devices
# sit next to the array. Device names are unique over the periphery
# schematics. Each NMOS is placed under the PMOS of its own gate where it can
# be, so that both gates share one poly strap across the channel. A block may
# also fix its track order (tracks), reach PMOS gates from the far side of
# their row (over), or take a net on Metal2 from its NMOS landing (rise) to a
# bar under the NMOS row of a later block (under).
DUMMY_N = "DUMMYN"
DUMMY_P = "DUMMYP"
PERIPHERY = ("precharge", "write_driver", "sense_amp")

BLOCKS = [
    {   # sense enable, tail and isolation gates
        # The tail device is placed beside the SAE inverter, so SAE stays
        # inside this block and only TAIL climbs to the latch.
        "nmos": [("XMNSA2", True), ("XMNSA1", True), ("XMNSAE", True), ("XMNTL", True),
                 ("XMNIS1", False), ("XMNIS2", False), ("XMNWRI", False)],
        "pmos": [("XMPSA1", True), ("XMPSA2", False), ("XMPSAE", True), (None, False),
                 ("XMPIS1", True), ("XMPIS2", False), ("XMPWRI", False)],
        # The tail drain shares its column with the latch sources, so TAIL
        # rises straight up on Metal2 past the empty PMOS slot.
        "rise": ["TAIL"],
    },
    {   # latch, isolation and outputs
        # Latch pair as mirrored halves, sources (TAIL) meeting in the
        # middle, with a shorted dummy on each outer side so that both
        # devices see the same neighbours and the offset stays small.
        "nmos": [("XMNQB", True), (None, False), (DUMMY_N, False), ("XMNLBL", False),
                 ("XMNLBB", True), (DUMMY_N, False), (None, False), ("XMNQ", False)],
        # same mirrored halves and dummies for the restoring pair
        "pmos": [("XMPQB", True), ("XMPIBL", True), (DUMMY_P, False), ("XMPLBL", False),
                 ("XMPLBB", True), (DUMMY_P, False), ("XMPIBB", False), ("XMPQ", False)],
        # Latch nodes on the two tracks nearest the NMOS row, so that each
        # gate drop stays short beside the other node's drain. LATCHB takes
        # the lower one, which keeps the two nodes within 0.1 fF.
        "tracks": [["LATCHB", "QB"], ["LATCH", "Q"], ["BL", "BLB"]],
        # The isolation gates take ISO on the far side of the PMOS row, away
        # from the latch tracks.
        "over": ["ISO"],
        # TAIL arrives under the NMOS row, on a Metal1 bar that joins the
        # latch sources, and takes no track.
        "under": ["TAIL"],
    },
    {   # write driver and precharge, one block to keep the bitlines short
        "nmos": [("XMNINV", True), ("XMNBLD", False), ("XMNBLE", False), ("XMNBBE", True),
                 ("XMNBBD", True)],
        "pmos": [("XMPINV", True), ("XMPBL", False), ("XMPEQ", False), ("XMPBLB", False)],
    },
]

# Column ports other than the word lines, each labelled on its Metal4 line
PORTS = ["BL", "VSS", "BLB", "VDD", "PCHB", "WREN", "Q", "RD", "SENSE", "QB", "DONE"]
WORDS = 16

# BLB's line stands over its isolation PMOS rather than the write driver, so
# that no BLB track runs along the latch nodes.
PINNED_LINES = {"BLB": 8.1}

# ============================================================================
# Drawing rules used below (um)
# ============================================================================
CONT_SIZE = 0.16
CONT_SPACE = 0.18
VIA_SIZE = 0.19
TERMINAL_PITCH = 0.45   # source, gate and drain columns of a periphery device
DEVICE_GAP = 0.55       # between the drain column of one device and the next source
DEVICE_PITCH = 2 * TERMINAL_PITCH + DEVICE_GAP
FIRST_DEVICE = 0.60     # left diffusion column of the first device in a row
TRACK_PITCH = 0.50      # leaves M2.b between drops that meet end to end
FIRST_TRACK = 0.55      # from the row edge to the first track centre
TRACK_END_SPACE = 0.25  # between two runs on one track
LINE_PITCH = 0.50       # Metal4 lines


def snap(value):
    return round(round(value / GRID) * GRID, 6)


# ============================================================================
# Schematics
# ============================================================================
def read_devices(path):
    """Devices of each subcircuit: {subckt: {name: (d, g, s, b, model, w, l)}}."""
    lines, found, current = [], {}, None
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = {}
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "Xx" and len(words) > 5 and words[5].startswith("sg13_lv_"):
            sizes = dict(re.findall(r"(\w+)=([\d.]+)u", line))
            found[current][words[0]] = (*words[1:5], words[5], float(sizes["w"]), float(sizes["l"]))
    return found


# ============================================================================
# Drawing helpers
# ============================================================================
class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                               snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text, size=0.2):
        self.box(PIN[layer], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        index = self.layout.layer(*TEXT[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def via_stack(self, x, y, top):
        """Vias from Metal1 up to Metal `top` (2 to 4) at one place, with landing pads."""
        cuts = [VIA1, VIA2, VIA3][:top - 1]
        for cut in cuts:
            self.square(cut, x, y, VIA_SIZE)
        for metal in [METAL2, METAL3][:top - 2]:
            self.box(metal, x - 0.25, y - 0.15, x + 0.25, y + 0.15)


def contacts_along(length, start=0.0):
    """Centres of contacts that fit a stretch of diffusion with 0.07 um enclosure."""
    count = max(1, int((length - 0.30) / (CONT_SIZE + CONT_SPACE) + 1e-9) + 1)
    span = count * CONT_SIZE + (count - 1) * CONT_SPACE
    first = start + (length - span) / 2 + CONT_SIZE / 2
    return [snap(first + i * (CONT_SIZE + CONT_SPACE)) for i in range(count)]


# ============================================================================
# Periphery device
# ============================================================================
def device(canvas, x, edge, outward, w, l, gate_contact=True, rails=()):
    """One transistor with its gate pad and terminal landings toward the channel.

    x is the left diffusion column, edge the row edge on the channel side and
    outward -1 when the channel lies below. Returns the x of the left, gate and
    right terminals and the y of their Via1 landings.
    """
    def y(v):
        return edge - outward * v

    gate_x = x + TERMINAL_PITCH
    right_x = x + 2 * TERMINAL_PITCH

    # diffusion, widened under the contacts of a narrow device
    canvas.box(ACTIV, x - 0.15, y(0), right_x + 0.15, y(w))
    if w < 0.30:
        for column in (x, right_x):
            canvas.box(ACTIV, column - 0.15, y(0), column + 0.15, y(0.30))
        rows = [0.15]
    else:
        rows = contacts_along(w)

    # gate and its pad toward the channel
    canvas.box(GATPOLY, gate_x - l / 2, y(-0.20), gate_x + l / 2, y(w + 0.18))
    if gate_contact:
        canvas.box(GATPOLY, gate_x - 0.15, y(-0.37), gate_x + 0.15, y(-0.07))
        canvas.square(CONT, gate_x, y(-0.22), CONT_SIZE)
        canvas.box(METAL1, gate_x - 0.105, y(-0.60), gate_x + 0.105, y(-0.09))

    # source and drain columns
    # A supply column stops at its contacts, so that it does not run beside
    # the gate pad.
    for index, column in enumerate((x, right_x)):
        for row in rows:
            canvas.square(CONT, column, y(row), CONT_SIZE)
        inner = rows[0] - 0.13 if index in rails else -0.60
        canvas.box(METAL1, column - 0.105, y(inner), column + 0.105, y(rows[-1] + 0.13))

    return (x, gate_x, right_x), y(-0.455)


# ============================================================================
# Bitcell
# ============================================================================
class Bitcell:
    """Point-symmetric 6T cell: each half is the other turned by 180 degrees.

    The left half holds PD1, PG1 and PU1 around node q. Bitlines, VSS and VDD
    run on Metal2 from cell to cell; the word line joins both pass-gate polys on
    Metal3.
    """
    HEIGHT = 1.53

    def __init__(self, sizes):
        self.wpd, self.wpg, self.wpu = sizes["XPD1"][5], sizes["XPG1"][5], sizes["XPU1"][5]
        if not (0.30 <= self.wpu and 0.30 <= self.wpg <= self.wpd):
            sys.exit("column_slice: the bitcell is drawn for PG no wider than PD and both above 0.3 um")
        for name in ("XPD1", "XPG1", "XPU1"):
            if abs(sizes[name][6] - 0.13) > 1e-9:
                sys.exit(f"column_slice: {name} is drawn at l=0.13u")
        self.left = 0.475
        self.nmos_right = self.left + self.wpd
        self.pmos_left = self.nmos_right + 0.62
        self.pad_b_left = self.pmos_left + self.wpu + 0.07
        self.pad_a_right = self.pad_b_left + 0.66
        self.centre = (self.pad_b_left + self.pad_a_right) / 2
        self.width = 2 * self.centre
        self.bl_x = self.left + self.wpg - 0.15
        self.vss_x = self.nmos_right + 0.15
        self.vdd_x = self.pmos_left + self.wpu / 2
        self.wl_x = self.left - 0.22
        self.wl_y = 1.02
        self.nwell = (self.nmos_right + 0.31, self.width - self.nmos_right - 0.31)

    def metal2_lines(self):
        """x of each Metal2 line and its net."""
        turn = self.width
        return [(self.bl_x, "BL"), (self.vss_x, "VSS"), (self.vdd_x, "VDD"),
                (turn - self.vdd_x, "VDD"), (turn - self.vss_x, "VSS"), (turn - self.bl_x, "BLB")]

    def draw(self, canvas):
        turn_x, turn_y = self.width, self.HEIGHT

        def both(layer, x1, y1, x2, y2):
            canvas.box(layer, x1, y1, x2, y2)
            canvas.box(layer, turn_x - x1, turn_y - y1, turn_x - x2, turn_y - y2)

        def both_square(layer, x, y, size):
            both(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

        a, n, p = self.left, self.nmos_right, self.pmos_left
        top_pmos = 0.915

        # diffusion: PD below, PG above, PU in the well
        both(ACTIV, a, 0.105, n, 0.805)
        both(ACTIV, a, 0.805, a + self.wpg, 1.425)
        both(ACTIV, p, 0.105, p + self.wpu, top_pmos)

        # gates: A drives PD1 and PU1, the word line poly drives PG1
        both(GATPOLY, a - 0.18, 0.445, self.pad_a_right, 0.575)
        both(GATPOLY, self.pad_a_right - 0.30, 0.36, self.pad_a_right, 0.66)
        both(GATPOLY, a - 0.37, 0.955, a + self.wpg + 0.18, 1.085)
        both(GATPOLY, a - 0.37, 0.87, a - 0.07, 1.17)

        # contacts
        both_square(CONT, n - 0.15, 0.255, CONT_SIZE)                 # VSS
        both_square(CONT, self.bl_x, 0.765, CONT_SIZE)                # q, NMOS side
        both_square(CONT, self.bl_x, 1.275, CONT_SIZE)                # BL
        both_square(CONT, self.vdd_x, 0.255, CONT_SIZE)               # VDD
        both_square(CONT, self.vdd_x, 0.765, CONT_SIZE)               # q, PMOS side
        both_square(CONT, self.pad_a_right - 0.15, 0.51, CONT_SIZE)   # gate A
        both_square(CONT, self.wl_x, self.wl_y, CONT_SIZE)            # word line

        # storage node q to gate B, across to its pad beside PU1
        both(METAL1, self.bl_x - 0.13, 0.685, self.pad_b_left + 0.23, 0.845)
        both(METAL1, self.pad_b_left + 0.07, 0.685, self.pad_b_left + 0.23, 1.15)

        # supply and bitline landings
        both(METAL1, n - 0.28, 0.15, self.vss_x + 0.145, 0.36)
        both(METAL1, self.vdd_x - 0.15, 0.095, self.vdd_x + 0.15, 0.41)
        both(METAL1, self.bl_x - 0.155, 1.125, self.bl_x + 0.155, 1.425)
        both(METAL1, a - 0.37, 0.87, a - 0.06, 1.17)
        for x, y in ((self.vss_x, 0.255), (self.vdd_x, 0.255), (self.bl_x, 1.275), (self.wl_x, self.wl_y)):
            both_square(VIA1, x, y, VIA_SIZE)

        # word line: Metal2 pad, Via2 and a Metal3 zigzag between the two polys
        both(METAL2, a - 0.37, 0.77, a - 0.07, 1.27)
        both_square(VIA2, self.wl_x, self.wl_y, VIA_SIZE)
        both(METAL3, self.wl_x - 0.145, self.wl_y - 0.10, self.centre + 0.10, self.wl_y + 0.10)
        canvas.box(METAL3, self.centre - 0.10, turn_y - self.wl_y - 0.10, self.centre + 0.10, self.wl_y + 0.10)

        # Metal2 lines through the cell
        for x, _ in self.metal2_lines():
            canvas.box(METAL2, x - 0.10, 0, x + 0.10, self.HEIGHT)

        # wells: NWell and pSD run on into the neighbouring cells
        canvas.box(NWELL, self.nwell[0], 0, self.nwell[1], self.HEIGHT)
        canvas.box(PSD, p - 0.30, 0, turn_x - p + 0.30, self.HEIGHT)


def array_ties(canvas, cell, base, down):
    """Substrate and NWell ties across one end of the array, on the side `down`."""
    def y(v):
        return base - v if down else base + v

    a, n = cell.left, cell.nmos_right
    turn = cell.width
    for flip in (False, True):
        def x(v):
            return turn - v if flip else v
        canvas.box(ACTIV, x(a), y(0.12), x(n - 0.05), y(0.42))
        canvas.box(PSD, x(a - 0.03), y(0.09), x(n - 0.02), y(0.48))
        for cx in contacts_along(n - 0.05 - a, a):
            canvas.square(CONT, x(cx), y(0.27), CONT_SIZE)
        canvas.box(METAL1, x(a), y(0.155), x(cell.vss_x + 0.145), y(0.385))
        canvas.square(VIA1, x(cell.vss_x), y(0.27), VIA_SIZE)
        canvas.square(VIA1, x(cell.vdd_x), y(0.27), VIA_SIZE)

    left, right = n + 0.55, turn - n - 0.55
    canvas.box(ACTIV, left, y(0.12), right, y(0.42))
    for cx in contacts_along(right - left, left):
        canvas.square(CONT, cx, y(0.27), CONT_SIZE)
    canvas.box(METAL1, left, y(0.155), right, y(0.385))
    canvas.box(NWELL, cell.nwell[0], y(0), cell.nwell[1], y(0.66))

    # pSD past the array end, for its enclosure of the end cell's PMOS
    canvas.box(PSD, cell.pmos_left - 0.30, y(0), turn - cell.pmos_left + 0.30, y(0.08))


# ============================================================================
# Periphery block
# ============================================================================
def metal3_span(xs):
    """Ends of a track through the given via centres, at least long enough for M3.d."""
    left, right = min(xs) - 0.145, max(xs) + 0.145
    return left, max(right, left + 0.75)


def metal3_line(canvas, xs, y):
    left, right = metal3_span(xs)
    canvas.box(METAL3, left, y - 0.10, right, y + 0.10)


def row_terminals(devices, rail):
    """x of each terminal column of a row, by net, leaving out the rail."""
    terminals = {}
    for index, placed in enumerate(devices):
        if placed is None:
            continue
        x = FIRST_DEVICE + index * DEVICE_PITCH
        for offset, net in enumerate(placed[:3]):
            if net != rail:
                terminals.setdefault(net, []).append(snap(x + offset * TERMINAL_PITCH))
    return terminals


def channel_tracks(n_terminals, p_terminals, lines):
    """Track of each net in the channel between the rows, counted from the NMOS side.

    Nets whose Metal3 runs do not overlap share a track. Where an NMOS and a
    PMOS terminal of different nets share a column, their Metal2 drops meet
    end to end, so the NMOS net must lie at least one track lower.
    """
    spans = {}
    for terminals in (n_terminals, p_terminals):
        for net, xs in terminals.items():
            spans.setdefault(net, []).extend(xs)
    for net in spans:
        if net in lines:
            spans[net].append(lines[net])
    below = {net: set() for net in spans}
    n_column = {x: net for net, xs in n_terminals.items() for x in xs}
    for net, xs in p_terminals.items():
        for x in xs:
            if n_column.get(x, net) != net:
                below[net].add(n_column[x])

    # NMOS-only nets first, so they take the low tracks
    def order(net):
        n_count, p_count = len(n_terminals.get(net, [])), len(p_terminals.get(net, []))
        return p_count / (n_count + p_count), min(spans[net])

    tracks, count = {}, 0
    while len(tracks) < len(spans):
        if count > 4 * len(spans):
            sys.exit("column_slice: the column order of a block leaves no track order")
        runs = []
        for net in sorted(spans, key=order):
            if net in tracks or any(tracks.get(other, count) > count - 1 for other in below[net]):
                continue
            low, high = metal3_span(spans[net])
            if all(high + TRACK_END_SPACE <= a or b + TRACK_END_SPACE <= low for a, b in runs):
                runs.append((low, high))
                tracks[net] = count
        count += 1
    return tracks, count


def block(canvas, base, rows, lines, uses, risers, width):
    """Draw one periphery block from `base` upwards; returns its top.

    rows maps nmos and pmos to lists of (left net, gate net, right net, w, l).
    The NMOS row faces the PMOS row across one channel. Supply terminals run
    on Metal1 to the tie rails, every other terminal drops on Metal2 to a
    Metal3 track of its net, and nets that leave the block reach their
    Metal4 line in `lines`. `uses` gathers the y of each Metal4 connection.
    """
    nmos, pmos = rows["nmos"], rows["pmos"]
    x0 = 0.30
    x1 = x0 + width
    n_terminals = row_terminals(nmos, "VSS")
    p_terminals = row_terminals(pmos, "VDD")

    # Where an NMOS and a PMOS gate of one net face each other, a poly strap
    # across the channel joins them, and only the NMOS gate drops to a track.
    straps = []
    for index, (n_device, p_device) in enumerate(zip(nmos, pmos)):
        if n_device and p_device and n_device[1] == p_device[1] and n_device[1] not in ("VSS", "VDD"):
            x = snap(FIRST_DEVICE + index * DEVICE_PITCH + TERMINAL_PITCH)
            straps.append(x)
            p_terminals[p_device[1]].remove(x)
            if not p_terminals[p_device[1]]:
                del p_terminals[p_device[1]]

    # Terminals of one net facing each other across a device gap are joined
    # on Metal1 at their landings, and only the one nearer the rest of the
    # net drops to a track. A net arriving from under the row keeps the left.
    joins = {"nmos": [], "pmos": []}
    for kind, terminals in (("nmos", n_terminals), ("pmos", p_terminals)):
        for net, xs in terminals.items():
            for x in sorted(xs):
                right = snap(x + DEVICE_GAP)
                if right not in xs:
                    continue
                joins[kind].append((x, right))
                rest = [other for row in (n_terminals, p_terminals) for other in row.get(net, [])
                        if other not in (x, right)] + ([lines[net]] if net in lines else [])
                middle = sum(rest) / len(rest) if rest else x
                far = x if abs(right - middle) < abs(x - middle) and net not in rows["under"] else right
                xs.remove(far)
    under = {}
    for net in rows["under"]:
        left = n_terminals.pop(net)[0]
        under[net] = (left, snap(left + DEVICE_GAP))
    rise = {net: n_terminals.pop(net)[0] for net in rows["rise"]}
    for terminals, other in ((n_terminals, p_terminals), (p_terminals, n_terminals)):
        for net in [net for net, xs in terminals.items() if len(xs) == 1 and net not in other and net not in lines]:
            del terminals[net]
    over = {net: p_terminals.pop(net) for net in rows["over"]}
    if rows["tracks"]:
        tracks = {net: index for index, nets in enumerate(rows["tracks"]) for net in nets}
        count = len(rows["tracks"])
    else:
        tracks, count = channel_tracks(n_terminals, p_terminals, lines)

    # substrate tie and its rail
    canvas.box(ACTIV, x0, base + 0.12, x1, base + 0.42)
    canvas.box(PSD, x0 - 0.03, base + 0.09, x1 + 0.03, base + 0.45)
    for cx in contacts_along(x1 - x0, x0)[::2]:
        canvas.square(CONT, cx, base + 0.27, CONT_SIZE)
    canvas.box(METAL1, x0, base + 0.15, x1, base + 0.39)
    canvas.via_stack(lines["VSS"], base + 0.27, 4)
    uses["VSS"].append(base + 0.27)

    wn = max([max(d[3], 0.30) for d in nmos if d], default=0.0)
    wp = max([max(d[3], 0.30) for d in pmos if d], default=0.0)
    n_edge = base + 0.82 + wn
    p_edge = n_edge + 2 * FIRST_TRACK + TRACK_PITCH * max(count - 1, 0)
    tie = p_edge + wp + 0.50

    def row(devices, edge, outward, rail, rail_y, terminals, kind):
        x = FIRST_DEVICE
        for placed in devices:
            if placed is None:
                x += DEVICE_PITCH
                continue
            # a gate reached by a strap or from the far side needs no contact here
            gate_net = placed[1]
            contact = gate_net == rail or snap(x + TERMINAL_PITCH) in terminals.get(gate_net, [])
            rails = [index for index, net in enumerate((placed[0], placed[2])) if net == rail]
            columns, landing = device(canvas, x, edge, outward, *placed[3:], gate_contact=contact, rails=rails)
            for index, (net, column) in enumerate(zip(placed[:3], columns)):
                if net == rail:
                    start = edge + outward * 0.30 if index == 1 else edge - outward * 0.02
                    canvas.box(METAL1, column - 0.105, start, column + 0.105, rail_y)
                elif snap(column) in terminals.get(net, []):
                    canvas.square(VIA1, column, landing, VIA_SIZE)
            x += DEVICE_PITCH
        for left, right in joins[kind]:
            canvas.box(METAL1, left - 0.105, landing - 0.145, right + 0.105, landing + 0.145)
        return landing

    n_landing = row(nmos, n_edge, +1, "VSS", base + 0.27, n_terminals, "nmos")
    p_landing = row(pmos, p_edge, -1, "VDD", tie + 0.27, p_terminals, "pmos")
    for x in straps:
        canvas.box(GATPOLY, x - 0.08, n_edge + 0.30, x + 0.08, p_edge - 0.15)

    # gates on the far side of the PMOS row
    for net, xs in over.items():
        w = max(d[3] for d in pmos if d and d[1] == net)
        y = p_edge + w + 0.22
        for x in xs:
            canvas.box(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
            canvas.square(CONT, x, y, CONT_SIZE)
            canvas.square(METAL1, x, y, 0.30)
            canvas.via_stack(x, y, 3)
        canvas.square(VIA3, lines[net], y, VIA_SIZE)
        metal3_line(canvas, xs + [lines[net]], y)
        uses[net].append(y)

    # ends of the Metal2 risers
    for net, (left, right) in under.items():
        y = n_edge - wn - 0.05
        canvas.box(METAL1, left - 0.105, y - 0.145, right + 0.105, y + 0.145)
        canvas.square(VIA1, left, y, VIA_SIZE)
        risers[net].append((left, y))
    for net, x in rise.items():
        canvas.square(VIA1, x, n_landing, VIA_SIZE)
        risers[net].append((x, n_landing))

    # channel
    for net, index in tracks.items():
        track = n_edge + FIRST_TRACK + TRACK_PITCH * index
        xs = []
        for terminals, landing in ((n_terminals, n_landing), (p_terminals, p_landing)):
            for column in terminals.get(net, []):
                # a drop to the first track is stretched back over its device for M2.d
                away = 1 if track > landing else -1
                end = track + away * 0.145
                start = min(landing - away * 0.145, end - away * 0.72, key=lambda y: away * y)
                canvas.box(METAL2, column - 0.10, start, column + 0.10, end)
                canvas.square(VIA2, column, track, VIA_SIZE)
                xs.append(column)
        if net in lines:
            canvas.square(VIA3, lines[net], track, VIA_SIZE)
            xs.append(lines[net])
            uses[net].append(track)
        metal3_line(canvas, xs, track)

    # wells of the PMOS row
    canvas.box(PSD, FIRST_DEVICE - 0.45, p_edge - 0.45,
               FIRST_DEVICE + len(pmos) * DEVICE_PITCH - DEVICE_GAP + 0.45,
               p_edge + wp + 0.30)

    # NWell tie and its rail
    canvas.box(ACTIV, x0, tie + 0.12, x1, tie + 0.42)
    for cx in contacts_along(x1 - x0, x0)[::2]:
        canvas.square(CONT, cx, tie + 0.27, CONT_SIZE)
    canvas.box(METAL1, x0, tie + 0.15, x1, tie + 0.39)
    canvas.via_stack(lines["VDD"], tie + 0.27, 4)
    uses["VDD"].append(tie + 0.27)
    canvas.box(NWELL, x0 - 0.31, p_edge - 0.31, x1 + 0.31, tie + 0.66)
    return tie + 0.78


# ============================================================================
# Column
# ============================================================================
def build(output):
    cell = Bitcell(read_devices(ROOT / "spice" / "bitcell.sp")["bitcell"])
    devices = {}
    for name in PERIPHERY:
        found = read_devices(ROOT / "spice" / f"{name}.sp")[name]
        if devices.keys() & found.keys():
            sys.exit(f"column_slice: spice/{name}.sp repeats a device name of another block")
        devices.update(found)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("column")
    bit = layout.create_cell("bitcell")
    cell.draw(Canvas(layout, bit))
    canvas = Canvas(layout, top)

    # rows of each block, as (left net, gate net, right net, w, l)
    plans, placed = [], []
    for placement in BLOCKS:
        rows = {}
        for kind in ("nmos", "pmos"):
            rows[kind] = []
            for dev, flipped in placement[kind]:
                if dev is None:
                    rows[kind].append(None)
                    continue
                if dev.startswith("DUMMY"):
                    rail = "VSS" if kind == "nmos" else "VDD"
                    model = devices["XMNLBL" if kind == "nmos" else "XMPLBL"]
                    rows[kind].append((rail, rail, rail, model[5], model[6]))
                    continue
                d, g, s, _, model, w, l = devices[dev]
                if kind not in model:
                    sys.exit(f"column_slice: {dev} is not {kind}")
                placed.append(dev)
                rows[kind].append((s, g, d, w, l) if flipped else (d, g, s, w, l))
        for key in ("tracks", "under", "rise", "over"):
            rows[key] = placement.get(key, [])
        plans.append(rows)

    if sorted(placed) != sorted(devices):
        sys.exit("column_slice: the rows must place each periphery device once")

    # Metal4 lines: the ports, and the nets that join two blocks
    places, blocks = {}, {}
    for number, rows in enumerate(plans):
        for kind in ("nmos", "pmos"):
            for index, row in enumerate(rows[kind]):
                if row is None:
                    continue
                x = FIRST_DEVICE + index * DEVICE_PITCH
                for offset, net in enumerate(row[:3]):
                    places.setdefault(net, []).append(x + offset * TERMINAL_PITCH)
                    blocks.setdefault(net, set()).add(number)
    risers = {net: [] for rows in plans for net in rows["under"]}
    shared = [net for net, seen in blocks.items() if len(seen) > 1 and net not in PORTS + list(risers)]
    for x, net in cell.metal2_lines():
        places[net].append(x)
    names = PORTS + shared

    # Each line goes to the free slot nearest the middle of what it joins,
    # which keeps the Metal3 tracks short. A slot beside a taken one costs a
    # pitch, so that lines keep apart where the width allows. The nets inside
    # the sense amp choose first because they toggle on every read.
    count = max(max(len(rows["nmos"]), len(rows["pmos"])) for rows in plans)
    width = max(count * DEVICE_PITCH, (len(names) + 1) * LINE_PITCH) + 0.3
    slots = [snap(0.60 + LINE_PITCH * index) for index in range(int((width - 0.6) / LINE_PITCH))]
    lines = dict(PINNED_LINES)
    for net in [net for net in shared + PORTS if net not in lines]:
        middle = sorted(places[net])[len(places[net]) // 2]
        taken = set(lines.values())

        def cost(x):
            neighbours = sum(abs(x - other) < 1.5 * LINE_PITCH for other in taken)
            return abs(x - middle) + LINE_PITCH * neighbours

        lines[net] = min((x for x in slots if x not in taken), key=cost)
    uses = {net: [] for net in names}

    # periphery blocks
    base = 0.0
    for rows in plans:
        base = block(canvas, base, rows, lines, uses, risers, width)

    # Metal2 risers between blocks
    for net, points in risers.items():
        if len({x for x, _ in points}) != 1:
            sys.exit(f"column_slice: {net} must rise in one column")
        x = points[0][0]
        canvas.box(METAL2, x - 0.10, min(y for _, y in points) - 0.145, x + 0.10, max(y for _, y in points) + 0.145)

    # bus from the array's Metal2 lines to the Metal4 lines
    array_base = snap(base + 0.21 + 0.10 + 3 * TRACK_PITCH + 1.0)
    bus = {net: array_base - 1.0 - TRACK_PITCH * index for index, net in enumerate(["BL", "BLB", "VDD", "VSS"])}
    array_x = 0.0
    for net, y in bus.items():
        xs = [lines[net]]
        for x, line_net in cell.metal2_lines():
            if line_net == net:
                xs.append(array_x + x)
                canvas.box(METAL2, array_x + x - 0.10, y - 0.145, array_x + x + 0.10, array_base)
                canvas.square(VIA2, array_x + x, y, VIA_SIZE)
        canvas.square(VIA3, lines[net], y, VIA_SIZE)
        metal3_line(canvas, xs, y)
        uses[net].append(y)

    # array: cell i mirrored on every odd row
    for word in range(WORDS):
        if word % 2:
            trans = db.DCplxTrans(1, 0, True, array_x, array_base + (word + 1) * cell.HEIGHT)
            wl_y = array_base + (word + 1) * cell.HEIGHT - cell.wl_y
        else:
            trans = db.DCplxTrans(1, 0, False, array_x, array_base + word * cell.HEIGHT)
            wl_y = array_base + word * cell.HEIGHT + cell.wl_y
        top.insert(db.DCellInstArray(bit.cell_index(), trans))
        canvas.label(METAL3, array_x + cell.wl_x, wl_y, f"WL{word}", size=0.19)
    array_top = array_base + WORDS * cell.HEIGHT
    array_ties(canvas, cell, array_base, down=True)
    array_ties(canvas, cell, array_top, down=False)
    for x, _ in cell.metal2_lines():
        canvas.box(METAL2, array_x + x - 0.10, array_top, array_x + x + 0.10, array_top + 0.42)

    # Metal4 lines, labelled at their upper end
    for net in names:
        low, high = min(uses[net]), max(uses[net])
        if high - low < 1.0:
            high = low + 1.0
        canvas.box(METAL4, lines[net] - 0.10, low - 0.145, lines[net] + 0.10, high + 0.145)
        if net in PORTS:
            canvas.label(METAL4, lines[net], high, net, size=0.19)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"column_slice: {box.width():.2f} x {box.height():.2f} um, {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-o", "--output", default="build/layout/column_slice.gds")
    build(Path(parser.parse_args().output))


if __name__ == "__main__":
    main()
