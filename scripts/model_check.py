#!/usr/bin/env python3
# ============================================================================
# model_check.py  timed model against the transistors at one corner
# ============================================================================
"""Block runs, the timed model in Icarus, and the access deck, at one corner.

    python3 scripts/model_check.py

Run by signoff as a command bench, once a corner. The block decks and the
access deck include $SIGNOFF_HEADER and $SIGNOFF_NETLIST and run in
$SIGNOFF_DIR. Every figure goes to standard output as "name = number";
the run exits non-zero when a simulation fails or a measure is missing.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

EDGE_NS = 0.08
SOURCE_OHMS = 100
LOAD_FF = 20
PERIOD_NS = {"fast": 10.0, "lp": 50.0}
# The deselected cycle after power-up and the column deck's cycles need not
# be a low-power period long: they hold no access that is timed against CK.
DESELECT_NS = 10.0
COLUMN_PERIOD_NS = {"fast": 10.0, "lp": 20.0}
COLUMN_START_NS = 10.0
SPD_LEVEL = {"fast": 1, "lp": 0}
SUPPLY = {"fast": "vdd", "lp": "vdd_lp"}
# the edge decks' options: the trapezoidal rule at the configuration's reltol (README, section 3)
EDGE_OPTIONS = ".option klu rshunt=1e12 method=trap"

# Stage names, in the order of the read, as the access deck prints them
STAGES = ["ck_wlen", "wlen_wl", "wl_done", "done_sae", "sae_latch", "latch_dout"]

# Model parameter of each stage, less the mode suffix
STAGE_PARAMETERS = {"ck_wlen": "CK_TO_WLEN", "wlen_wl": "WLEN_TO_WL", "wl_done": "WL_TO_DONE",
                    "done_sae": "DONE_TO_SAE", "sae_latch": "SENSE_LATCH", "latch_dout": "OUTPUT_DRIVER"}

ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                        r"interrupted due to error|Timestep too small|no such command|Unable to open input file|"
                        r"^Undefined parameter|Too (few|many) parameters for subcircuit|is not a valid .* line", re.M)
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class CheckError(Exception):
    pass


# ---------------------------------------------------------------- parsing
def parse_figures(text, names):
    """{name: value} of the lines 'name = number' for each wanted name; the last line of a name counts.

    A name that is missing, not a finite number, or whose measure failed raises CheckError.
    """
    failed = {first or second for first, second in FAILED_MEASURE.findall(text)}
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name.lower() in failed:
            raise CheckError(f"the measure {name} failed")
        if name.lower() not in found:
            raise CheckError(f"no line '{name} = number'")
        try:
            value = float(found[name.lower()])
        except ValueError:
            raise CheckError(f"{name} is not a number: {found[name.lower()]!r}") from None
        if not math.isfinite(value):
            raise CheckError(f"{name} is {value}")
        values[name] = value
    return values


def log_errors(text):
    """Lines of an ngspice log that make its results worthless."""
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def failed_measures(text):
    return sorted({first or second for first, second in FAILED_MEASURE.findall(text)})


# ---------------------------------------------------------------- arithmetic
def access_error_pct(model_ns, transistor_ns):
    """Absolute difference of the model's access time from the transistors', in percent of the latter."""
    if not (transistor_ns > 0 and model_ns > 0):
        raise CheckError(f"access times must be positive: model {model_ns}, transistors {transistor_ns}")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


def slower_edge(edges):
    """Of {edge: {stage: ns}}, the stages of the edge whose stages add up to the most."""
    if not edges:
        raise CheckError("no output edge was measured")
    return max(edges.values(), key=lambda stages: sum(stages.values()))


# ---------------------------------------------------------------- deck text
def ns(value):
    return f"{value:.7g}n"


def pwl_points(steps, supply):
    """PWL points with EDGE_NS ramps at the given (time in ns, level) steps."""
    points, level = ["0 0"], 0
    for time, new in steps:
        if new != level:
            points += [f"{ns(time)} {'{' + supply + '}' if level else '0'}",
                       f"{ns(time + EDGE_NS)} {'{' + supply + '}' if new else '0'}"]
            level = new
    return " ".join(points)


def pwl(name, node, steps, supply):
    """A pin source through SOURCE_OHMS."""
    return [f"V{name} {node}_src 0 pwl({pwl_points(steps, supply)})", f"R{name} {node}_src {node} {SOURCE_OHMS}"]


def driven(name, node, steps, supply):
    """A control line through a kit buffer, so that it has a gate's edge and source impedance."""
    return [f"V{name} {node}_in 0 pwl({pwl_points(steps, supply)})", f"X{name} {node} {node}_in vdd 0 sg13g2_buf_4"]


def preamble(title, mode, header, netlist, kit_cells):
    return [f"model_check {title}, {mode} mode",
            f'.include "{header}"', f'.include "{netlist}"', f'.include "{kit_cells}"',
            f".param supply={{{SUPPLY[mode]}}}",
            "Vsupply vdd 0 pwl(0 0 0.2n {supply})"]


def row_deck(mode, header, netlist, kit_cells):
    """Sequencer, word-line stop, decoder, one loaded row and the replica path: a read of word 15, then a write.

    The core's row path runs from VDD_CORE through its own ammeter; the sequencer, the cells, sense amps,
    output latches and the column loads of PCHB and WREN run from VDD, so that the row path's charge of
    each cycle can be taken alone.
    """
    period = PERIOD_NS[mode]
    idle = 4.0
    read = idle + DESELECT_NS
    write = read + period
    lines = preamble("row path and replica", mode, header, netlist, kit_cells)
    lines += [f'.include "{ROOT}/spice/replica_wl_driver.sp"', f'.include "{ROOT}/spice/replica_column.sp"',
              f'.include "{ROOT}/spice/bitline_load.sp"', "Vcore vdd vdd_core 0", ""]

    # pins
    lines += pwl("ck", "ck", [(idle, 1), (idle + DESELECT_NS / 2, 0), (read, 1), (read + period / 2, 0),
                              (write, 1), (write + period / 2, 0)], "supply")
    lines += pwl("csn", "csn", [(1.2, 1), (idle + DESELECT_NS / 2, 0), (write + period / 2, 1)], "supply")
    lines += pwl("wen", "wen", [(1.2, 1), (read + period / 2, 0), (write + period / 2, 1)], "supply")
    lines += pwl("spd", "spd", [(0.2, SPD_LEVEL[mode])], "supply")
    for bit in range(4):
        lines += pwl(f"a{bit}", f"a{bit}", [(1.2, 1)], "supply")
    lines += pwl("d", "dpin", [], "supply")
    lines.append("")

    # sequencer and core control lines
    lines += ["Xhold power_hold vdd 0 power_up_hold",
              "Xctrl ck csn wen spd a0 a1 a2 a3 " + " ".join(["dpin"] * 16) + " done le_grant end_grant power_hold",
              "+ ra0 ra1 ra2 ra3 rab0 rab1 rab2 rab3 " + " ".join(f"rd{bit}" for bit in range(16)),
              "+ rspd rread pchb_l wlen_l wren_l sense_l le_l le_request end_request vdd 0 ctrl",
              "Xmtx le_request end_request le_grant end_grant vdd_core 0 mutex",
              "Xcmrl le_request 0 cparasitic c=2f", "Xcmre end_request 0 cparasitic c=2f",
              "Xcmgl le_grant 0 cparasitic c=2f", "Xcmge end_grant 0 cparasitic c=2f",
              "Xbpch pchb  pchb_l  vdd_core 0 sg13g2_buf_4", "Xbwre wren  wren_l  vdd_core 0 sg13g2_buf_4",
              "Xbsen sense sense_l vdd_core 0 sg13g2_buf_4", "Xble  le    le_l    vdd_core 0 sg13g2_buf_4",
              "Xwst1 wstop done rread vdd_core 0 sg13g2_nand2_1", "Xwst2 wlenb wlen_l wstop vdd_core 0 sg13g2_nand2_2",
              "Xwst3 wlen wlenb vdd_core 0 sg13g2_inv_4",
              "Xcpch pchb 0 cparasitic c=12f", "Xcwle wlen 0 cparasitic c=6f", "Xcwre wren 0 cparasitic c=12f",
              "Xcsen sense 0 cparasitic c=12f", "Xcdon done 0 cparasitic c=14f", "Xcle le 0 cparasitic c=12f", ""]

    # decoder and rows; the selected row carries a row of cells
    lines += ["Xprl ra0 rab0 ra1 rab1 wlen pl0 pl1 pl2 pl3 vdd_core 0 predecoder",
              "Xprh ra2 rab2 ra3 rab3 wlen ph0 ph1 ph2 ph3 vdd_core 0 predecoder"]
    for line in range(4):
        lines += [f"Xcpl{line} pl{line} 0 cparasitic c=8f", f"Xcph{line} ph{line} 0 cparasitic c=8f"]
    for row in range(16):
        lines += [f"Xwl{row} pl{row % 4} ph{row // 4} wl{row} vdd_core 0 wl_driver",
                  f"Xcwl{row} wl{row} 0 cparasitic c=8f"]
    for column in range(16):
        lines.append(f"Xcell{column} vdd blbhigh wl15 vdd 0 bitcell")
    lines += ["Vblbhigh blbhigh vdd 0", ""]

    # replica timing
    lines += ["Xrwl wlen rspd rread rwlf rwll vdd_core 0 replica_wl_driver",
              "Xrep rbl pchb rwlf rwll done vdd_core 0 replica_column", ""]

    # the 16 sense amps on DONE and SENSE, and the 16 output latches on LE
    # The latches' data inputs are held low: fed from the amps, whose bitlines
    # here hold a fixed split, the write after the read took four times the
    # Newton iterations of the read (doc/failures.rst, 9.2).
    lines.append("Vsplit vdd blow {supply/10}")
    for column in range(16):
        lines += [f"Xsa{column} vdd blow sense done wren q{column} qb{column} vdd 0 sense_amp",
                  f"Xout{column} 0 0 le 0 dout{column} vdd 0 output_driver",
                  f"Cload{column} dout{column} 0 {LOAD_FF}f"]
    lines.append("")

    # each column's precharge and write driver on PCHB and WREN
    for column in range(16):
        lines += [f"Xpre{column} bl{column} blb{column} pchb vdd precharge",
                  f"Xwd{column} bl{column} blb{column} rd{column} wren vdd 0 write_driver"]
    lines.append("")

    # one replica line fires a read, RWLF in fast mode and RWLL in low-power mode
    replica_line = "rwlf" if mode == "fast" else "rwll"
    stop = write + period
    lines += [EDGE_OPTIONS, f".tran 20p {ns(stop)} 0 0.5n uic", "",
              ".control", f"save v(vdd) v(ck) v(wlen) v(ph3) v(wl15) v({replica_line}) v(done) v(le) v(xsa0.sae) i(vcore)",
              "run",
              "meas tran supply find v(vdd) at=4n", "let half = supply/2",
              f"meas tran t_ck when v(ck)=$&half rise=1 td={ns(read - 1)}",
              f"meas tran t_wlen when v(wlen)=$&half rise=1 td={ns(read)}",
              f"meas tran t_ph when v(ph3)=$&half rise=1 td={ns(read)}",
              f"meas tran t_wl when v(wl15)=$&half rise=1 td={ns(read)}",
              f"meas tran t_rwl when v({replica_line})=$&half rise=1 td={ns(read)}",
              f"meas tran t_done when v(done)=$&half rise=1 td={ns(read)}",
              f"meas tran t_le when v(le)=$&half rise=1 td={ns(read)}",
              f"meas tran t_sae when v(xsa0.sae)=$&half rise=1 td={ns(read)}",
              "let ck_wlen_ns = (t_wlen - t_ck)*1e9", "let wlen_wl_ns = (t_wl - t_wlen)*1e9",
              "let wl_done_ns = (t_done - t_wl)*1e9", "let done_le_ns = (t_le - t_done)*1e9",
              "let done_sae_ns = (t_sae - t_done)*1e9", "let wl_rwl_ns = (t_rwl - t_wl)*1e9",
              "let row_driver_ns = (t_wl - t_ph)*1e9",
              f"meas tran q_read integ i(vcore) from={ns(read)} to={ns(read + period)}",
              f"meas tran q_write integ i(vcore) from={ns(write)} to={ns(write + period)}",
              "let row_read_pj = q_read*supply*1e12", "let row_write_pj = q_write*supply*1e12",
              *[f'echo "{name} = $&{name}"' for name in ROW_FIGURES], ".endc", ".end"]
    return "\n".join(lines) + "\n"


ROW_FIGURES = ["ck_wlen_ns", "wlen_wl_ns", "wl_done_ns", "done_le_ns", "done_sae_ns", "wl_rwl_ns", "row_driver_ns",
               "row_read_pj", "row_write_pj"]


def column_deck(mode, header, netlist, kit_cells, row, extracted=True):
    """The drawn column, its output latch and driver into 20 fF: write 0 and 1, then read 0, 1, 0.

    DONE and LE follow the word line by the row run's own delays at this corner. The column and its
    output driver run from VDD_COLUMN through their own ammeter, for the charge of each cycle.
    """
    period = COLUMN_PERIOD_NS[mode]
    sae = "v(xcol.xsa_sae)" if extracted else "v(xcol.xsa.sae)"
    # the supply settles from its ramp before the first write, whose charge is taken
    starts = [COLUMN_START_NS + cycle * period for cycle in range(5)]
    plan = [("write", 0, 0), ("write", 15, 1), ("read", 0, 0), ("read", 15, 1), ("read", 0, 0)]
    steps = {name: [] for name in ("pchb", "wren", "rd", "sense", "done", "le", "pa0", "pa15")}
    for start, (kind, word, data) in zip(starts, plan):
        line, end = f"pa{word}", start + period / 2
        steps["pchb"] += [(start, 1), (end + 0.3, 0)]
        steps[line] += [(start + 0.2, 1)]
        if kind == "write":
            steps["rd"] += [(start, data)]
            steps["wren"] += [(start + 0.1, 1), (end, 0)]
            steps[line] += [(end, 0)]
        else:
            done = start + 0.2 + row["row_driver_ns"] + row["wl_done_ns"]
            steps["sense"] += [(start + 0.1, 1), (end + 0.1, 0)]
            steps["done"] += [(done, 1), (end + 0.3, 0)]
            steps["le"] += [(done + row["done_le_ns"], 1), (end, 0)]
            steps[line] += [(done + 0.2, 0)]
    lines = preamble("column, output latch and driver", mode, header, netlist, kit_cells)
    lines += ["Vcolumn vdd vdd_column 0", ""]
    for name, node_steps in steps.items():
        lines += driven(name, name, sorted(node_steps), "supply")
    lines += pwl("oen", "oen", [], "supply")
    lines += ["Xwl0 pa0 pa0 wl0 vdd 0 wl_driver", "Xwl15 pa15 pa15 wl15 vdd 0 wl_driver",
              "Xcwl0 wl0 0 cparasitic c=8f", "Xcwl15 wl15 0 cparasitic c=8f", ""]

    # the drawn column under test and its output
    lines += ["Xcol wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 pchb wren rd sense done q qb bl blb vdd_column 0 column",
              "Xout q qb le oen dout vdd_column 0 output_driver", f"Cload dout 0 {LOAD_FF}f", ""]

    # the other 15 columns as loads on the word lines, DONE, SENSE and LE
    lines += ["Vsplit vdd blow {supply/10}", "Vhigh high vdd 0"]
    for column in range(1, 16):
        lines += [f"Xl0c{column} high high wl0 vdd 0 bitcell", f"Xl15c{column} high high wl15 vdd 0 bitcell",
                  f"Xsa{column} vdd blow sense done wren q{column} qb{column} vdd 0 sense_amp",
                  f"Xout{column} q{column} qb{column} le high dout{column} vdd 0 output_driver"]
    lines += ["Xcpch pchb 0 cparasitic c=12f", "Xcwre wren 0 cparasitic c=12f", "Xcsen sense 0 cparasitic c=12f",
              "Xcdon done 0 cparasitic c=14f", "Xcle le 0 cparasitic c=12f", ""]

    stop = starts[-1] + period
    cells = [cell_node("xcol", cell, node, extracted) for cell in range(16) for node in ("q", "qb")]
    figures = []
    control = [".control", f"save v(vdd) v(done) {sae} v(xout.holdb) v(dout) v(wl0) v(wl15) i(vcolumn) {' '.join(cells)}",
               "run", "meas tran supply find v(vdd) at=1n", "let half = supply/2"]
    for cycle, edge in ((3, "rise"), (4, "fall")):
        start = ns(starts[cycle])
        control += [f"meas tran wl_{edge} when v(wl{plan[cycle][1]})=$&half rise=1 td={start}",
                    f"meas tran done_{edge} when v(done)=$&half rise=1 td={start}",
                    f"meas tran sae_{edge} when {sae}=$&half rise=1 td={start}",
                    f"meas tran latch_{edge} when v(xout.holdb)=$&half cross=1 td={start}",
                    f"meas tran dout_{edge} when v(dout)=$&half cross=1 td={start}",
                    f"let wl_done_{edge}_ns = (done_{edge} - wl_{edge})*1e9",
                    f"let done_sae_{edge}_ns = (sae_{edge} - done_{edge})*1e9",
                    f"let sae_latch_{edge}_ns = (latch_{edge} - sae_{edge})*1e9",
                    f"let latch_dout_{edge}_ns = (dout_{edge} - latch_{edge})*1e9"]
        figures += [f"{stage}_{edge}_ns" for stage in ("wl_done", "done_sae", "sae_latch", "latch_dout")]
    # DOUT must hold the word read, late in each read's cycle
    for cycle in (2, 3, 4):
        control += [f"meas tran dout_{cycle} find v(dout) at={ns(starts[cycle] + period * 0.9)}",
                    f"let dout_{cycle}_bit = dout_{cycle}/supply"]
        figures.append(f"dout_{cycle}_bit")

    # charge of a write and of a read that changes DOUT, each the mean of two cycles
    for kind, cycles in (("write", (0, 1)), ("read", (3, 4))):
        for cycle in cycles:
            control.append(f"meas tran q_{cycle} integ i(vcolumn) from={ns(starts[cycle])} to={ns(starts[cycle] + period)}")
        control.append(f"let column_{kind}_pj = (q_{cycles[0]} + q_{cycles[1]})/2*supply*1e12")
        figures.append(f"column_{kind}_pj")

    # every cell must sit at a rail at the end, or a half-set cell's current is counted
    for cell in range(16):
        node = cells[2 * cell]
        control += [f"meas tran cell_{cell}_q find {node} at={ns(stop)}",
                    f"meas tran cell_{cell}_qb find {cells[2 * cell + 1]} at={ns(stop)}",
                    f"let cell_{cell}_split = abs(cell_{cell}_q - cell_{cell}_qb)/supply"]
        figures.append(f"cell_{cell}_split")
    control += [f'echo "{name} = $&{name}"' for name in figures] + [".endc", ".end"]
    lines += [EDGE_OPTIONS, f".tran 20p {ns(stop)} 0 0.5n uic", ""] + control
    return "\n".join(lines) + "\n", figures


COLUMN_EDGES = ("rise", "fall")


def cell_node(column, cell, node, extracted):
    """A storage node (q or qb) of a cell of a column instance; the extraction flattens the cells' nets."""
    return f"v({column}.xc{cell}_{node})" if extracted else f"v({column}.xc{cell}.{node})"


def standby_deck(header, netlist, kit_cells, extracted):
    """The row path and one column with its output driver at the low-power supply, CSN high, clock stopped.

    The row path and the column run from their own ammeters, so the macro's standby current is the row
    path's and 16 times the column's. Every control line sits at its standby level, so only the cells and
    the output latch can take either state: .ic holds them in a checkerboard while the operating point is
    found, and a short transient from it releases them. The shunt of the transient decks is left out,
    because at 1 pA/V a node it would add about 2 nA at the cold corners.
    """
    # a steady supply, since an operating point takes a source's value at time zero
    lines = [line for line in preamble("row path and column in standby", "lp", header, netlist, kit_cells)
             if not line.startswith("Vsupply")]
    lines += [f'.include "{ROOT}/spice/replica_wl_driver.sp"', f'.include "{ROOT}/spice/replica_column.sp"',
              f'.include "{ROOT}/spice/bitline_load.sp"',
              "Vsupply vdd 0 {supply}", "Vcore vdd vdd_core 0", "Vcolumn vdd vdd_column 0", "Vhigh high 0 {supply}", ""]

    # row path: control line drivers, read end arbiter, word-line stop, decoder, rows and replica
    lines += ["Xbpch pchb  0 vdd_core 0 sg13g2_buf_4", "Xbwre wren  0 vdd_core 0 sg13g2_buf_4",
              "Xbsen sense 0 vdd_core 0 sg13g2_buf_4", "Xble  le    0 vdd_core 0 sg13g2_buf_4",
              "Xmtx 0 0 le_grant end_grant vdd_core 0 mutex",
              "Xwst1 wstop done 0 vdd_core 0 sg13g2_nand2_1", "Xwst2 wlenb 0 wstop vdd_core 0 sg13g2_nand2_2",
              "Xwst3 wlen wlenb vdd_core 0 sg13g2_inv_4",
              "Xprl 0 high 0 high wlen pl0 pl1 pl2 pl3 vdd_core 0 predecoder",
              "Xprh 0 high 0 high wlen ph0 ph1 ph2 ph3 vdd_core 0 predecoder"]
    lines += [f"Xwl{row} pl{row % 4} ph{row // 4} wl{row} vdd_core 0 wl_driver" for row in range(16)]
    lines += ["Xrwl wlen 0 0 rwlf rwll vdd_core 0 replica_wl_driver",
              "Xrep rbl pchb rwlf rwll done vdd_core 0 replica_column", ""]

    # one column and its output driver, cells in a checkerboard
    lines += ["Xcol " + " ".join(f"wl{row}" for row in range(16)) + " pchb wren 0 sense done q qb bl blb vdd_column 0 column",
              "Xout q qb le 0 dout vdd_column 0 output_driver", f"Cload dout 0 {LOAD_FF}f", ""]
    held = []
    for cell in range(16):
        one = cell % 2
        held += [(cell_node("xcol", cell, "q", extracted), "{supply}" if one else "0"),
                 (cell_node("xcol", cell, "qb", extracted), "0" if one else "{supply}")]
    held += [("v(xout.hold)", "0"), ("v(xout.holdb)", "{supply}")]
    lines += [f".ic {node}={value}" for node, value in held]

    # the operating point with the held nodes, then 50 ns free of them
    control = [".option klu", "", ".control", f"save v(vdd) i(vcore) i(vcolumn) {' '.join(node for node, _ in held)}",
               "tran 1n 50n 0 5n", "let last = length(time) - 1", "let supply = v(vdd)[last]",
               "let row_standby_ua = i(vcore)[last]*1e6", "let column_standby_ua = i(vcolumn)[last]*1e6"]
    figures = ["row_standby_ua", "column_standby_ua"]
    for cell in range(16):
        control.append(f"let cell_{cell}_split = abs({held[2 * cell][0]}[last] - {held[2 * cell + 1][0]}[last])/supply")
        figures.append(f"cell_{cell}_split")
    control += [f'echo "{name} = $&{name}"' for name in figures] + [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n", figures


def check_cells_set(figures, log):
    """Raise CheckError if a deck's cell_N_split figure shows a cell that is not at its rails."""
    unset = sorted((name for name, value in figures.items() if name.startswith("cell_") and value < 0.8),
                   key=lambda name: int(name.split("_")[1]))
    if unset:
        raise CheckError(f"{log}: {len(unset)} cells are not set, the first {unset[0]}")


# ngspice falls back to a transient from zero when no operating point converges
TRANSIENT_OP = re.compile(r"(?i)transient op")


# ---------------------------------------------------------------- access deck
def flatten(path, own_cells, seen=()):
    """The deck's lines with its .include files read in and the listed cells' own definitions left out."""
    lines, inside = [], []
    text = path.read_text()
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (path.parent / words[1].strip("\"'")).resolve()
            if target not in seen:
                lines += flatten(target, own_cells, (*seen, path))
            continue
        if words and words[0].lower() == ".subckt":
            inside.append(words[1].lower() if len(words) > 1 else "")
        if not any(name in own_cells for name in inside):
            lines.append(raw)
        if words and words[0].lower() == ".ends" and inside:
            inside.pop()
    return lines


def access_deck(header, netlist, kit_cells, own_cells):
    deck = ROOT / "benches" / "access.sp"
    body = flatten(deck, own_cells)
    title, body = body[0], body[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', f'.include "{kit_cells}"', *body, ".end"]) + "\n"


ACCESS_FIGURES = ["tcq_ns"] + [f"{stage}_ns" for stage in STAGES]


# ---------------------------------------------------------------- kit cells
def subcircuits(text):
    """{name in lower case: its definition} of each .subckt in a netlist."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        found[match[1].lower()] = match[0]
    return found


def kit_cells_for(decks, netlist_text):
    """Definitions of the kit's standard cells that the decks use and the bench's netlist lacks."""
    defined = subcircuits(netlist_text)
    used = set()
    for deck in decks:
        used |= {name.lower() for name in re.findall(r"(?im)^x\S*\s.*?\s(sg13g2_\w+)\s*$", deck)}
    wanted = sorted(used - set(defined))
    if not wanted:
        return "* no kit cells needed\n"
    kit = subcircuits(KIT_CELLS.read_text())
    missing = [name for name in wanted if name not in kit]
    if missing:
        raise CheckError(f"kit cells not found in {KIT_CELLS}: {', '.join(missing)}")
    return "\n".join(kit[name] for name in wanted) + "\n"


# ---------------------------------------------------------------- runs
def start_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return process, folder / f"{name}.log"


def finish_ngspice(process, log, names):
    code = process.wait()
    text = log.read_text(errors="replace")
    errors = log_errors(text)
    if errors:
        raise CheckError(f"{log.name}: {errors[0]}")
    if code:
        raise CheckError(f"{log.name}: ngspice exit code {code}")
    if "Doing analysis at TEMP" not in text:
        raise CheckError(f"{log.name}: no analysis ran")
    return parse_figures(text, names)


def run_deck(folder, name, text, names):
    process, log = start_ngspice(folder, name, text)
    return finish_ngspice(process, log, names)


# ---------------------------------------------------------------- model figures
CORNERS = ("tt", "ss", "ff", "sf", "fs")
MODES = (("fast", "FAST"), ("lp", "LP"))
COLUMNS = 16


def whole_macro(row_value, column_value):
    """A figure of the macro from the row path's, taken once, and one column's, taken for each column."""
    return row_value + COLUMNS * column_value


def model_figures(stages, energies, standby_ua):
    """{model figure name: value} of one corner: the stages and energies of each mode and the standby current.

    stages is {mode: {stage: ns}}, energies {mode: {"read": pJ, "write": pJ}}.
    """
    figures = {}
    for mode, suffix in MODES:
        for stage in STAGES:
            figures[f"{STAGE_PARAMETERS[stage]}_{suffix}_NS"] = stages[mode][stage]
    for mode, suffix in MODES:
        for kind in ("read", "write"):
            figures[f"{kind.upper()}_ENERGY_{suffix}_PJ"] = energies[mode][kind]
    figures["STANDBY_UA"] = standby_ua
    return figures


def figures_file(corner, figures, conditions):
    """Text of rtl/wramlet_figures_CORNER.svh for the given figures."""
    prefix = corner.upper() + "_"
    width = max(len(prefix + name) for name in figures)
    rule = "// " + "=" * 76
    lines = [rule, f"// wramlet_figures_{corner}.svh  timed model figures of corner {corner}", rule,
             f"// Written by scripts/model_check.py from its block runs at {corner} ({conditions});",
             "// make model-figures copies it here. Do not edit.", ""]
    groups = [("fast mode, ns", [name for name in figures if name.endswith("_FAST_NS")]),
              ("low-power mode, ns", [name for name in figures if name.endswith("_LP_NS")]),
              ("energy of an access, pJ", [name for name in figures if name.endswith("_PJ")]),
              ("standby current, uA", [name for name in figures if name.endswith("_UA")])]
    for title, names in groups:
        lines.append(f"// {'-' * 64} {title}")
        lines += [f"localparam real {(prefix + name).ljust(width)} = {figures[name]:.5g};" for name in names]
        lines.append("")
    return "\n".join(lines)


HEADER_LINE = re.compile(r"(?m)^\s*(?:local)?param(?:eter)?\s+real\s+(\w+)\s*=\s*([^;\s]+)\s*;")


def header_figures(text, corner):
    """{NAME: value} of the 'localparam real CORNER_NAME = value;' lines of a corner's figures file."""
    prefix = corner.upper() + "_"
    found = {}
    for name, value in HEADER_LINE.findall(text):
        if not name.startswith(prefix):
            raise CheckError(f"{name} is not a figure of corner {corner}")
        try:
            found[name[len(prefix):]] = float(value)
        except ValueError:
            raise CheckError(f"{name} is not a number: {value!r}") from None
    return found


def drift_pct(committed, fresh):
    """Largest difference of a committed figure from this run's, in percent of this run's."""
    if not fresh:
        raise CheckError("no figures of this run to compare")
    worst = 0.0
    for name, value in fresh.items():
        if name not in committed:
            raise CheckError(f"the committed file has no figure {name}")
        if value == 0:
            raise CheckError(f"{name} is zero in this run")
        worst = max(worst, abs(committed[name] - value) / abs(value) * 100)
    return worst


def read_model(folder, name, rtl, corner):
    """Compile tb/model_read_tb.sv with the model of folder rtl at the given corner and read one word in each mode."""
    bench = (ROOT / "tb" / "model_read_tb.sv").read_text()
    if bench.count("wramlet_model dut") != 1:
        raise CheckError("tb/model_read_tb.sv has no single instance 'wramlet_model dut' to select the corner")
    source = folder / f"{name}_tb.sv"
    source.write_text(bench.replace("wramlet_model dut", f'wramlet_model #(.CORNER("{corner}")) dut'))
    image, log = folder / f"{name}.vvp", folder / f"{name}.log"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(rtl), "-o", str(image),
                            "-s", "model_read_tb", str(source), str(rtl / "wramlet_model.sv")],
                           capture_output=True, text=True)
    log.write_text(build.stdout + build.stderr)
    if build.returncode:
        raise CheckError(f"iverilog failed: {(build.stdout + build.stderr).strip()[:300]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(build.stdout + build.stderr + run.stdout + run.stderr)
    if run.returncode:
        raise CheckError(f"vvp failed: {(run.stdout + run.stderr).strip()[:300]}")
    figures = parse_figures(run.stdout, ["model_fast_access_ns", "model_lp_access_ns", "model_read_failures"])
    if figures["model_read_failures"]:
        raise CheckError(f"{name}: the model read {figures['model_read_failures']:g} words wrong")
    return figures


def fresh_model(folder, corner, text):
    """A copy of the model whose figures of this corner are this run's (text of its figures file)."""
    rtl = folder / "model_rtl"
    rtl.mkdir(exist_ok=True)
    for source in (ROOT / "rtl").glob("wramlet_*"):
        (rtl / source.name).write_text(source.read_text())
    (rtl / f"wramlet_figures_{corner}.svh").write_text(text)
    return rtl


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model_check: environment variable {missing} is not set", file=sys.stderr)
        return 2
    access_run = None
    try:
        if corner not in CORNERS:
            raise CheckError(f"the model has no figures of corner {corner!r}")
        committed_file = ROOT / "rtl" / f"wramlet_figures_{corner}.svh"
        netlist_text = pathlib.Path(netlist).read_text()
        own_cells = set(subcircuits(netlist_text))
        # a drawn column's inner nets are flattened by the extraction
        extracted = bool(re.search(r"(?m)^\S+ .*\bxsa_sae\b", netlist_text))
        access_text = access_deck(header, netlist, folder / "kit_cells.spice", own_cells)
        rows = {mode: row_deck(mode, header, netlist, folder / "kit_cells.spice") for mode in PERIOD_NS}
        probe_row = {"row_driver_ns": 0.2, "wl_done_ns": 0.2, "done_le_ns": 0.2}
        probe_column = column_deck("fast", header, netlist, folder / "kit_cells.spice", probe_row)[0]
        standby_text, standby_names = standby_deck(header, netlist, folder / "kit_cells.spice", extracted)
        (folder / "kit_cells.spice").write_text(
            kit_cells_for([access_text, probe_column, standby_text, *rows.values()], netlist_text))

        # the access deck runs beside the block decks, one ngspice thread each
        access_run = start_ngspice(folder, "access", access_text)

        # standby first: an operating point and a short transient
        standby = run_deck(folder, "standby", standby_text, standby_names)
        if TRANSIENT_OP.search((folder / "standby.log").read_text(errors="replace")):
            raise CheckError("standby.log: no operating point converged, and ngspice fell back to a transient")
        check_cells_set(standby, "standby.log")
        standby_ua = whole_macro(standby["row_standby_ua"], standby["column_standby_ua"])
        print(f"standby_ua = {standby_ua:.5g}")

        stages, energies = {}, {}
        for mode in PERIOD_NS:
            row = run_deck(folder, f"row_{mode}", rows[mode], ROW_FIGURES)
            text, names = column_deck(mode, header, netlist, folder / "kit_cells.spice", row, extracted)
            column = run_deck(folder, f"column_{mode}", text, names)
            for cycle, bit in ((2, 0), (3, 1), (4, 0)):
                level = column[f"dout_{cycle}_bit"]
                if abs(level - bit) > 0.1:
                    raise CheckError(f"column_{mode}: DOUT is {level:.2f} of the supply after a read of {bit}")
            check_cells_set(column, f"column_{mode}.log")
            edges = {edge: {stage: column[f"{stage}_{edge}_ns"] for stage in ("done_sae", "sae_latch", "latch_dout")}
                     for edge in COLUMN_EDGES}
            stages[mode] = {"ck_wlen": row["ck_wlen_ns"], "wlen_wl": row["wlen_wl_ns"], "wl_done": row["wl_done_ns"],
                            **slower_edge(edges)}
            # the row path once and the 16 columns with their output drivers
            energies[mode] = {kind: whole_macro(row[f"row_{kind}_pj"], column[f"column_{kind}_pj"])
                              for kind in ("read", "write")}
            for stage in STAGES:
                print(f"{mode}_{stage}_ns = {stages[mode][stage]:.4f}")
            print(f"{mode}_done_le_ns = {row['done_le_ns']:.4f}")
            for kind in ("read", "write"):
                print(f"{mode}_{kind}_pj = {energies[mode][kind]:.4f}")

        # this run's figures, the model built with them, and the model as committed
        conditions = (f"fast mode at {os.environ.get('SIGNOFF_VDD', '?')} V, low-power mode and standby at "
                      f"{os.environ.get('SIGNOFF_VDD_LP', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C")
        fresh = model_figures(stages, energies, standby_ua)
        text = figures_file(corner, fresh, conditions)
        (folder / committed_file.name).write_text(text)
        model = read_model(folder, "model_read", fresh_model(folder, corner, text), corner)
        transistor = finish_ngspice(*access_run, ACCESS_FIGURES)
        for stage in STAGES:
            print(f"transistor_{stage}_ns = {transistor[stage + '_ns']:.4f}")
        print(f"model_access_ns = {model['model_fast_access_ns']:.4f}")
        print(f"model_lp_access_ns = {model['model_lp_access_ns']:.4f}")
        print(f"transistor_access_ns = {transistor['tcq_ns']:.4f}")
        print(f"access_error_pct = {access_error_pct(model['model_fast_access_ns'], transistor['tcq_ns']):.3f}")

        if not committed_file.exists():
            raise CheckError(f"no committed figures file {committed_file.relative_to(ROOT)}")
        drift = drift_pct(header_figures(committed_file.read_text(), corner), header_figures(text, corner))
        shipped = read_model(folder, "shipped_read", ROOT / "rtl", corner)
        print(f"shipped_access_ns = {shipped['model_fast_access_ns']:.4f}")
        print(f"shipped_lp_access_ns = {shipped['model_lp_access_ns']:.4f}")
        print(f"shipped_error_pct = {access_error_pct(shipped['model_fast_access_ns'], transistor['tcq_ns']):.3f}")
        print(f"file_drift_pct = {drift:.3f}")
    except (CheckError, OSError) as problem:
        print(f"model_check: {problem}", file=sys.stderr)
        return 1
    finally:
        # a failed block run must not leave the access deck running
        if access_run and access_run[0].poll() is None:
            access_run[0].kill()
            access_run[0].wait()
    return 0


if __name__ == "__main__":
    sys.exit(main())
