#!/usr/bin/env python3
# ============================================================================
# macro_deck.py  writes the whole-macro benches
# ============================================================================
"""Type out the whole-macro ngspice decks of benches/ from one pin schedule.

    python3 scripts/macro_deck.py benches

Each deck holds its own stimulus and the measures that judge it, so the
decks are committed beside this script and remade by `make decks`.
"""

import pathlib
import random
import sys

WORDS, BITS = 16, 16
EDGE = 80e-12            # pin edges, within the 50 to 100 ps of the pin table
SOURCE_OHMS = 100        # pin driver impedance
LOAD_FF = 20             # DOUT load
POWER_UP = 0.2e-9        # supply ramp from 0 V
FIRST_EDGE = 4e-9        # first CK rise
BAND = 0.1               # a bit is right only within 10% of its rail
SEED = 20241             # second pattern's values and read order


def checkerboard(word):
    """Alternate bits along the word, inverted on odd rows."""
    return 0xAAAA if word % 2 == 0 else 0x5555


# ---------------------------------------------------------------- access lists
def pattern_accesses():
    """Checkerboard everywhere, then read each word and write its inverse, then read all.

    Reading word w after the inverse was written to the words before it makes a
    word that aliases an earlier one read wrong, which a plain write-all,
    read-all checkerboard would not show.
    """
    accesses = [("idle", 0, 0)]
    accesses += [("write", word, checkerboard(word)) for word in range(WORDS)]
    for word in range(WORDS):
        accesses += [("read", word, 0), ("write", word, checkerboard(word) ^ 0xFFFF)]
    accesses += [("read", word, 0) for word in range(WORDS)]
    accesses += [("idle", 0, 0), ("idle", 0, 0)]
    return accesses


def random_accesses(seed=SEED):
    """Distinct words in a seeded read order, then half of them rewritten and all read again.

    Every value differs from every other written, so a read of the wrong row or
    a stale word cannot pass.
    """
    generator = random.Random(seed)
    values = generator.sample(range(1 << BITS), WORDS + WORDS // 2)
    accesses = [("idle", 0, 0)]
    accesses += [("write", word, values[word]) for word in range(WORDS)]
    accesses += [("read", word, 0) for word in generator.sample(range(WORDS), WORDS)]
    rewritten = generator.sample(range(WORDS), WORDS // 2)
    accesses += [("write", word, value) for word, value in zip(rewritten, values[WORDS:])]
    accesses += [("read", word, 0) for word in generator.sample(range(WORDS), WORDS)]
    accesses += [("idle", 0, 0), ("idle", 0, 0)]
    return accesses


def access_accesses():
    """Reads that toggle every DOUT bit both ways."""
    return [("idle", 0, 0), ("write", 0, 0x0000), ("write", 15, 0xFFFF),
            ("read", 0, 0), ("read", 15, 0), ("read", 0, 0), ("read", 15, 0), ("idle", 0, 0)]


def active_accesses():
    """Alternating reads and writes, with every DOUT bit toggling on each read."""
    accesses = [("idle", 0, 0), ("write", 0, 0xAAAA), ("write", 1, 0x5555)]
    for step in range(5):
        accesses += [("read", step % 2, 0), ("write", 2 + step, 0x0F0F ^ (0xFFFF * (step % 2)))]
    return accesses + [("idle", 0, 0)]


def standby_accesses():
    """Checkerboard written, one read, then one CSN-high edge and the clock stopped."""
    accesses = [("idle", 0, 0)] + [("write", word, checkerboard(word)) for word in range(WORDS)]
    return accesses + [("read", 5, 0), ("idle", 0, 0)]


# ---------------------------------------------------------------- stimulus
class Pins:
    """Piecewise-linear pin waveforms as (time, level) steps, level 0 or 1.

    Pins in powered rise with the supply ramp and take their steps after it.
    """

    def __init__(self, powered=()):
        self.steps = {}
        self.powered = set(powered)

    def set(self, pin, time, level):
        self.steps.setdefault(pin, [(0.0, 0)]).append((time, level))

    def source(self, pin, supply):
        points, level, after = [(0.0, 0)], 0, -1.0
        if pin in self.powered:
            points, level, after = [(0.0, 0), (POWER_UP, 1)], 1, POWER_UP
        for time, new in sorted(self.steps[pin], key=lambda step: step[0]):
            if time <= after:
                continue
            if new != level:
                points += [(time, level), (time + EDGE, new)]
                level = new
        text = " ".join(f"{ns(time)} {'{' + supply + '}' if high else '0'}" for time, high in points)
        return f"V{pin} {pin}_pin 0 pwl({text})\nR{pin} {pin}_pin {pin} {SOURCE_OHMS}"


def schedule(accesses, period, spd, clock_stops=False, spd_from=None):
    """Pin steps, and for each access its CK rise time.

    spd_from maps an access index to the SPD level set at the CK fall before it.
    """
    pins, rises = Pins(), []

    def drive(time, access, scramble=False):
        kind, word, data = access
        if scramble:
            word, data = word ^ 0xF, data ^ 0xFFFF
        for bit in range(4):
            pins.set(f"a{bit}", time, (word >> bit) & 1)
        for bit in range(BITS):
            pins.set(f"d{bit}", time, (data >> bit) & 1)
        if not scramble:
            pins.set("csn", time, int(kind == "idle"))
            pins.set("wen", time, int(kind != "write"))

    for pin in ("spd", "oen", "ck"):
        pins.set(pin, 0.0, 0)
    pins.set("spd", POWER_UP, spd)
    drive(POWER_UP + 1e-9, accesses[0])
    for index, access in enumerate(accesses):
        rise = FIRST_EDGE + index * period
        rises.append(rise)
        last = index == len(accesses) - 1
        if last and clock_stops:
            pins.set("ck", rise, 1)
            pins.set("ck", rise + period / 2, 0)
            break
        pins.set("ck", rise, 1)
        pins.set("ck", rise + period / 2, 0)
        # A and D move in the high phase and again at the fall, where the
        # next access is set up; neither may reach the array.
        drive(rise + period / 4, access, scramble=True)
        drive(rise + period / 2, accesses[index + 1] if not last else access)
        if spd_from and index + 1 in spd_from:
            pins.set("spd", rise + period / 2, spd_from[index + 1])
    return pins, rises


# ---------------------------------------------------------------- deck text
def sae(column):
    """Sense enable of one column, by its name in the extracted slice."""
    return f"v(xdut.xcore.xcol{column}.xsa_sae)"


HEADER = """\
* ============================================================================
* {name}.sp  {title}
* ============================================================================
* Written by scripts/macro_deck.py; edit the script, not this deck.
"""


# Simulator options, as compared with reference runs in the README. Decks that
# judge levels at strobes or average a current run at reltol=1e-3; decks that
# time edges or measure a split run at the configuration's own tolerances.
# rshunt (1 pA/V a node) lets the power-up ramp through its undefined states.
# The level decks factor the matrix with KLU and allow 200 Newton iterations
# a time point (itl4, 10 by default). With 10, a point on a DONE edge that
# needed more was cut by 8 at first order, again and again, to "timestep too
# small" (doc/failures.rst, 4.24); Sparse in place of KLU stopped at the same
# points or others (4.22, 4.23) and was no slower (7.5). 50 still stopped
# pattern2_lp on a slow DONE edge and late_done_lp while the mutex was
# metastable, both at ss (4.26, 4.27), where 200 ran through. The iteration
# limit changes no convergence test, so a point is accepted as before.
# The edge decks integrate with the trapezoidal rule at the configuration's
# reltol=1e-4: against gear at the same reltol it takes about a quarter fewer
# Newton iterations and agrees with the gear reference at reltol=1e-5 as
# closely (README, section 3; doc/failures.rst, 7.9). At reltol=1e-3 the
# trapezoidal rule read every stage late (4.11), so the level decks keep gear.
LEVEL_OPTIONS = ".option klu reltol=1e-3 rshunt=1e12 itl4=200"

SIMULATOR = {
    "levels": ["* reltol=1e-3 with the default abstol, vntol and trtol, KLU",
               LEVEL_OPTIONS,
               ".tran 20p {stop} 0 2n uic"],
    "edges": ["* the configuration's tolerances, trapezoidal integration",
              ".option klu rshunt=1e12 method=trap",
              ".tran 20p {stop} 0 0.5n uic"],
}


def macro_lines(address, supply):
    """The macro with its DOUT loads and its two supplies, each on an ammeter."""
    return ["* ---------------------------------------------------------------- macro",
            ".include ../spice/wramlet.sp",
            f"Xdut ck csn wen oen spd {address}",
            "+ " + " ".join(f"d{bit}" for bit in range(BITS)),
            "+ " + " ".join(f"dout{bit}" for bit in range(BITS)),
            "+ vdd_array vdd_logic 0 wramlet",
            *(f"Cload{bit} dout{bit} 0 {LOAD_FF}f" for bit in range(BITS)), "",
            "* ---------------------------------------------------------------- supplies",
            "* The analog blocks and the logic are fed through separate ammeters.",
            f"Vsupply vdd 0 pwl(0 0 {POWER_UP * 1e9:g}n {{{supply}}})",
            "Varray vdd vdd_array 0",
            "Vlogic vdd vdd_logic 0", ""]


def netlist(name, title, accesses, period, spd, supply, stop, clock_stops=False, accuracy="levels", spd_from=None):
    pins, rises = schedule(accesses, period, spd, clock_stops, spd_from)
    pin_names = ["ck", "csn", "wen", "oen", "spd"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)]
    lines = [f"{name} whole macro", HEADER.format(name=name, title=title)]
    lines += [*macro_lines("a0 a1 a2 a3", supply),
              "* ---------------------------------------------------------------- pins",
              *(pins.source(pin, supply) for pin in pin_names), "",
              *(line.format(stop=ns(stop)) for line in SIMULATOR[accuracy]), ""]
    return lines, rises


def judged_reads(accesses, rises, period, supply):
    """Measures and the error sum over read strobes, writes and idle edges.

    The terms use gt and lt, since ngspice takes > and < in a control line as
    redirections.
    """
    lines, terms, expected = [], [], None
    memory = {}
    for index, (kind, word, data) in enumerate(accesses):
        start, end = rises[index], rises[index] + period
        if kind == "write":
            memory[word] = data
        for bit in range(BITS):
            if kind == "read":
                want = (memory.get(word, 0) >> bit) & 1
                name = f"r{index}b{bit}"
                lines.append(f"meas tran {name} find v(dout{bit}) at={ns(end - 0.3e-9)}")
                terms.append(f"({name} {'lt' if want else 'gt'} {1 - BAND if want else BAND}*{supply})")
            else:
                high, low = f"h{index}b{bit}", f"l{index}b{bit}"
                lines.append(f"meas tran {high} max v(dout{bit}) from={ns(start)} to={ns(end)}")
                lines.append(f"meas tran {low} min v(dout{bit}) from={ns(start)} to={ns(end)}")
                if expected is None:
                    terms.append(f"({high} - {low} gt 0.5*{supply})")
                else:
                    want = (expected >> bit) & 1
                    terms.append(f"({low} lt {1 - BAND}*{supply})" if want else f"({high} gt {BAND}*{supply})")
        if kind == "read":
            expected = memory.get(word, 0)
    return lines, terms


def pattern_deck(name, title, period, spd, supply, accesses=None):
    accesses = accesses or pattern_accesses()
    lines, rises = netlist(name, title, accesses, period, spd, supply, FIRST_EDGE + len(accesses) * period)
    # The terms scale by the measured supply vector, not by the deck's parameter.
    measures, terms = judged_reads(accesses, rises, period, "supply")
    lines += [".control", "save v(vdd) " + " ".join(f"v(dout{bit})" for bit in range(BITS)), "run",
              f"meas tran supply find v(vdd) at={ns(FIRST_EDGE)}", *measures]
    lines += ["let errors = 0"]
    for start in range(0, len(terms), 8):
        chunk = " + ".join(terms[start:start + 8])
        lines.append(f"let errors = errors + {chunk}")
    lines += ['echo "bit_errors = $&errors"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- power-up
# Sequencer outputs at the top level of the macro
SEQUENCER = ["pchb_l", "wlen_l", "wren_l", "sense_l", "le_l"]
POWERUP_PERIOD = 10e-9
SETTLE = 2.5e-9          # from a CK edge to the sample


def powerup_deck(name, title):
    """Macros ramped from 0 V with CK low and with CK high, then one deselected cycle.

    Each mode is powered up both ways: fast mode to vdd, and low-power mode
    to vdd_lp, where the half-set cycle flag once cleared slowest. Each macro
    has its own supply and pins, so every one powers up from the cold state of
    uic. Every sequencer output and DOUT bit is sampled after the CK rise and
    after the fall, and counted where it is not within 10% of a rail.
    """
    rise, fall = FIRST_EDGE, FIRST_EDGE + POWERUP_PERIOD / 2
    stop = fall + SETTLE + 1e-9
    samples = {"rise": rise + SETTLE, "fall": fall + SETTLE}
    macros = {"fast_low": (1, "vdd", False), "fast_high": (1, "vdd", True),
              "lp_low": (0, "vdd_lp", False), "lp_high": (0, "vdd_lp", True)}
    pin_names = ["ck", "csn", "wen", "oen", "spd"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)]

    lines = [f"{name} whole macro", HEADER.format(name=name, title=title)]
    saved = []
    for macro, (spd, supply, ck_high) in macros.items():
        # CSN, WEN and SPD in fast mode rise with the supply; with CK high
        # CK does too, and falls before the one rise.
        powered = {f"{macro}_csn", f"{macro}_wen"} | ({f"{macro}_spd"} if spd else set())
        if ck_high:
            powered.add(f"{macro}_ck")
        pins = Pins(powered)
        for pin in pin_names:
            pins.set(f"{macro}_{pin}", 0.0, 0)
        if ck_high:
            pins.set(f"{macro}_ck", rise / 2, 0)
        pins.set(f"{macro}_ck", rise, 1)
        pins.set(f"{macro}_ck", fall, 0)
        mode = "fast mode" if spd else "low-power mode"
        lines += [f"* ---------------------------------------------------------------- {mode}, CK {'high' if ck_high else 'low'} at power-up",
                  f"X{macro} " + " ".join(f"{macro}_{pin}" for pin in pin_names[:9]),
                  "+ " + " ".join(f"{macro}_d{bit}" for bit in range(BITS)),
                  "+ " + " ".join(f"{macro}_dout{bit}" for bit in range(BITS)),
                  f"+ {macro}_vdd {macro}_vdd 0 wramlet",
                  *(f"C{macro}_load{bit} {macro}_dout{bit} 0 {LOAD_FF}f" for bit in range(BITS)),
                  f"V{macro}_supply {macro}_vdd 0 pwl(0 0 {POWER_UP * 1e9:g}n {{{supply}}})",
                  *(pins.source(f"{macro}_{pin}", supply) for pin in pin_names), ""]
        saved += [f"v({macro}_vdd)", f"v({macro}_ck)"] + [f"v(x{macro}.{net})" for net in SEQUENCER]
        saved += [f"v({macro}_dout{bit})" for bit in range(BITS)]
        saved += [f"v(x{macro}.xctrl.{net})" for net in ("act", "act_late", "reset_n")] + [f"v(x{macro}.done)"]
    lines[2:2] = ["* ---------------------------------------------------------------- macro",
                  ".include ../spice/wramlet.sp", ""]
    lines += [*(line.format(stop=ns(stop)) for line in SIMULATOR["levels"]), ""]

    lines += [".control", "save " + " ".join(saved), "run", "let not_at_rail = 0"]
    for macro in macros:
        lines.append(f"let {macro}_not_at_rail = 0")
        for edge, at in samples.items():
            count = f"{macro}_{edge}"
            lines += [f"meas tran {count}_supply find v({macro}_vdd) at={ns(at)}", f"let {count} = 0"]
            nets = [f"x{macro}.{net}" for net in SEQUENCER] + [f"{macro}_dout{bit}" for bit in range(BITS)]
            for index, net in enumerate(nets):
                level = f"{count}_{index}"
                lines += [f"meas tran {level} find v({net}) at={ns(at)}",
                          f"let {count} = {count} + ({level} gt {BAND}*{count}_supply)*({level} lt {1 - BAND}*{count}_supply)"]
            lines += [f"let {macro}_not_at_rail = {macro}_not_at_rail + {count}",
                      f'echo "{count}_not_at_rail = $&{count}"']
        lines += [f"let not_at_rail = not_at_rail + {macro}_not_at_rail",
                  f'echo "{macro}_not_at_rail = $&{macro}_not_at_rail"']
    lines += ['echo "not_at_rail = $&not_at_rail"',
              "* waveforms in the run's folder, for a failing corner",
              "set wr_singlescale", "set wr_vecnames", "wrdata powerup_wave.dat " + " ".join(saved),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ns(seconds):
    """Seven significant digits keep 80 ps edges apart past 1 us."""
    return f"{seconds * 1e9:.7g}n"


# Read stages at ss, 1.08 V, fast mode, against the plan's access budget
STAGE_BUDGET_NS = [("ck_wlen", 0.85), ("wlen_wl", 0.5), ("wl_done", 0.4), ("done_sae", 0.1),
                   ("sae_latch", 0.4), ("latch_dout", 0.5)]


def access_deck(name, title, period, spd, supply):
    """CK rise to the slowest DOUT bit, and each stage of the last read beside it."""
    accesses = access_accesses()
    # The run ends at the trailing idle access's CK rise: the last read's
    # edges and its CK fall lie before it, and the idle access only sets the
    # pins deselected after that fall (idle time, doc/failures.rst 7.9).
    lines, rises = netlist(name, title, accesses, period, spd, supply,
                           FIRST_EDGE + (len(accesses) - 1) * period, accuracy="edges")
    probes = ["v(ck)", "v(xdut.wlen_l)", "v(xdut.xcore.wlen)", "v(xdut.xcore.wl0)", "v(xdut.xcore.wl15)",
              "v(xdut.done)", sae(0), "v(xdut.le_l)", "v(xdut.xcore.xout0.holdb)", "v(xdut.xcore.rbl)"]
    lines += [".control", "save v(vdd) " + " ".join(f"v(dout{bit})" for bit in range(BITS)) + " " + " ".join(probes), "run",
              f"meas tran supply find v(vdd) at={ns(FIRST_EDGE)}", "let half = supply/2", "let tcq = 0"]
    # The first read only sets DOUT; the next three toggle every bit.
    reads = [index for index, access in enumerate(accesses) if access[0] == "read"][1:]
    for index in reads:
        rise = rises[index]
        lines.append(f"meas tran ck{index} when v(ck)=$&half rise=1 td={ns(rise - 1e-9)}")
        for bit in range(BITS):
            lines.append(f"meas tran q{index}b{bit} when v(dout{bit})=$&half cross=1 td={ns(rise)}")
            lines.append(f"let tcq = max(tcq, q{index}b{bit} - ck{index})")
    last, word_line = reads[-1], f"v(xdut.xcore.wl{accesses[reads[-1]][1]})"
    start = ns(rises[last])
    lines += [f"meas tran t_wlen when v(xdut.xcore.wlen)=$&half rise=1 td={start}",
              f"meas tran t_wl when {word_line}=$&half rise=1 td={start}",
              f"meas tran t_done when v(xdut.done)=$&half rise=1 td={start}",
              f"meas tran t_sae when {sae(0)}=$&half rise=1 td={start}",
              f"meas tran t_latch when v(xdut.xcore.xout0.holdb)=$&half cross=1 td={start}",
              f"let ck_wlen = (t_wlen - ck{last})*1e9", "let wlen_wl = (t_wl - t_wlen)*1e9",
              "let wl_done = (t_done - t_wl)*1e9", "let done_sae = (t_sae - t_done)*1e9",
              "let sae_latch = (t_latch - t_sae)*1e9", f"let latch_dout = (q{last}b0 - t_latch)*1e9",
              "let tcq_ns = tcq*1e9",
              "let wl_sae = (t_sae - t_wl)*1e9", 'echo "tcq_ns = $&tcq_ns"', 'echo "wl_sae_ns = $&wl_sae"']
    # the budgets are those of fast mode, so a low-power deck prints none
    for stage, budget in STAGE_BUDGET_NS:
        lines.append(f'echo "{stage}_ns = $&{stage}"')
        if spd:
            lines.append(f'echo "{stage}_budget_ns = {budget}"')
    # waveforms of the probes for the datasheet's read plot, in the run's folder only
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata read_wave.dat " + " ".join(["v(dout0)"] + probes)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Cells held in the standby deck's bank, with the number of each in the macro:
# the checkerboard's ones and zeros, and the cells on the replica bitline.
HELD_CELLS = {"one": WORDS * BITS // 2, "zero": WORDS * BITS // 2, "replica": 16}


def held_cells(supply):
    """One cell of each kind in hold, each on an ammeter of its own.

    The array and replica cells share the drawn column's VDD with the
    precharge, write driver and sense amp, so their part of the standby
    current cannot be taken from the macro's own supply without redrawing
    the slice. The bank is written once, before the first CK edge, and then
    holds with its word line at VSS and its bitlines at the supply, as the
    precharged columns are in standby.
    """
    write = f"pwl(0 0 {ns(0.5e-9)} 0 {ns(0.5e-9 + EDGE)} {{{supply}}} {ns(2.5e-9)} {{{supply}}} {ns(2.5e-9 + EDGE)} 0)"
    word_line = f"pwl(0 0 {ns(1e-9)} 0 {ns(1e-9 + EDGE)} {{{supply}}} {ns(2e-9)} {{{supply}}} {ns(2e-9 + EDGE)} 0)"
    return ["* ---------------------------------------------------------------- cells in hold",
            "* The array's cells sit on the column's supply, so their own standby current",
            "* comes from this bank, scaled by the count of each kind. The low bitline of",
            "* each cell is pulled to VSS through its own supply's source for the write.",
            *(f"Vcell_{cell} vdd cell_{cell} 0" for cell in HELD_CELLS),
            f"Vwrite_one cell_one one_low {write}",
            f"Vwrite_zero cell_zero zero_low {write}",
            f"Vcell_wl cell_wl 0 {word_line}",
            "Xcell_one cell_one one_low cell_wl cell_one 0 bitcell",
            "Xcell_zero zero_low cell_zero cell_wl cell_zero 0 bitcell",
            "Xcell_replica cell_replica 0 cell_replica 0 replica_cell", ""]


def current_deck(name, title, accesses, period, spd, supply, window, figure):
    """Average analog and logic supply current over a window after the last access."""
    stop_clock = name == "standby"
    if stop_clock:
        start = FIRST_EDGE + len(accesses) * period + 300e-9
    else:
        start = FIRST_EDGE + 3 * period
    stop = start + window
    lines, rises = netlist(name, title, accesses, period, spd, supply, stop + 1e-9, clock_stops=stop_clock)
    saved = "v(vdd) i(varray) i(vlogic)"
    if figure == "leakage_ua":
        at = lines.index("* ---------------------------------------------------------------- pins")
        lines[at:at] = held_cells(supply)
        saved += " " + " ".join(f"i(vcell_{cell})" for cell in HELD_CELLS)

    # The averages are charge over the window, because meas avg ends at the
    # last time point before to= while meas integ interpolates up to it.
    lines += [".control", f"save {saved}", "run",
              f"meas tran supply find v(vdd) at={ns(FIRST_EDGE)}",
              f"meas tran array_charge integ i(varray) from={ns(start)} to={ns(stop)}",
              f"meas tran logic_charge integ i(vlogic) from={ns(start)} to={ns(stop)}",
              f"let array_amps = array_charge/{window:g}", f"let logic_amps = logic_charge/{window:g}"]
    if figure == "leakage_ua":
        lines += [f"meas tran {cell}_charge integ i(vcell_{cell}) from={ns(start)} to={ns(stop)}" for cell in HELD_CELLS]
        lines += [f"let {cell}_amps = {cell}_charge/{window:g}" for cell in HELD_CELLS]
        total = " + ".join(f"{count}*{cell}_amps" for cell, count in HELD_CELLS.items())
        lines += ["let leakage_ua = array_amps*1e6", "let logic_ua = logic_amps*1e6",
                  f"let cells_ua = ({total})*1e6", "let periphery_ua = leakage_ua - cells_ua",
                  'echo "leakage_ua = $&leakage_ua"', 'echo "logic_ua = $&logic_ua"',
                  'echo "cells_ua = $&cells_ua"', 'echo "periphery_ua = $&periphery_ua"']
    else:
        lines += ["let power_uw = array_amps*supply*1e6", "let logic_uw = logic_amps*supply*1e6",
                  'echo "power_uw = $&power_uw"', 'echo "logic_uw = $&logic_uw"']
        # energy of each cycle in the window, from its CK rise to the next
        for kind in ("read", "write"):
            cycles = [index for index, access in enumerate(accesses)
                      if access[0] == kind and start <= rises[index] and rises[index] + period <= stop + 1e-12]
            lines.append(f"let {kind}_charge = 0")
            for index in cycles:
                lines += [f"meas tran q{index} integ i(varray) from={ns(rises[index])} to={ns(rises[index] + period)}",
                          f"let {kind}_charge = {kind}_charge + q{index}"]
            lines += [f"let {kind}_pj = {kind}_charge*supply*1e12/{len(cycles)}", f'echo "{kind}_pj = $&{kind}_pj"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def split_measures(word, read, tag, splits_file=None):
    """Split of every column at its own SAE, the least of them, and WL to SAE of column 0."""
    lines = [f"meas tran t_wl{tag} when v(xdut.xcore.wl{word})=$&half rise=1 td={ns(read)}",
             f"let least{tag} = supply"]
    for column in range(BITS):
        high = (checkerboard(word) >> column) & 1
        bitline, other = ("bl", "blb") if high else ("blb", "bl")
        name = f"{tag}{column}"
        lines += [f"meas tran sae{name} when {sae(column)}=$&half rise=1 td={ns(read)}",
                  f"let difference{name} = v(xdut.xcore.{bitline}{column}) - v(xdut.xcore.{other}{column})",
                  f"meas tran split{name} find difference{name} at=$&sae{name}",
                  f"let least{tag} = min(least{tag}, split{name})"]
        if splits_file:
            lines.append(f'echo "split{column} = $&split{name}" >> {splits_file}')
    lines += [f"let wl_sae{tag} = (sae{tag}0 - t_wl{tag})*1e9", f"let split_mv{tag} = least{tag}*1e3"]
    return lines


# The offset sweep runs as a second circuit of the same deck, after the
# macro's: alterparam so_part = 1 and reset reload the deck with the 128 amps
# in place of the macro, so that neither is simulated through the other's
# time steps. SWEEP_START leaves the amps' inputs 2 ns to settle from uic.
SWEEP_START = 2e-9
SWEEP_STOP = SWEEP_START + 30e-9


def sense_deck(name, title, period, spd, supply):
    """A row read to sense enable on 16 columns, then the offset sweep of 128 amps.

    The fast-mode deck reads the row once more in low-power mode at the same
    supply, so that the two modes' WL to SAE times can be set side by side.
    The first circuit is the macro; its bitlines give the sweep's common mode,
    which the second circuit, the 128 amps, takes as a source.
    """
    word = 5
    accesses = [("idle", 0, 0), ("write", word, checkerboard(word)), ("read", word, 0)]
    spd_from = None
    if spd:
        accesses.append(("read", word, 0))
        spd_from = {3: 0}
    accesses.append(("idle", 0, 0))
    # the common mode is held once the first read has passed sense enable
    held = FIRST_EDGE + 2 * period + 4e-9
    # The macro's run ends at the CK fall of the last read it measures, by
    # which every SAE of that read has risen and the common mode is held: the
    # rest of the cycle and the idle access after it are idle time
    # (doc/failures.rst 7.9).
    last_read = max(index for index, access in enumerate(accesses) if access[0] == "read")
    stop = FIRST_EDGE + last_read * period + period / 2
    lines, rises = netlist(name, title, accesses, period, spd, supply, stop, accuracy="edges", spd_from=spd_from)
    options = lines[-len(SIMULATOR["edges"]) - 1:]
    del lines[-len(SIMULATOR["edges"]) - 1:]
    at = lines.index(".include ../spice/wramlet.sp")
    lines[at - 1:at + 1] = ["* ---------------------------------------------------------------- circuits",
                        "* so_part 0 is the macro, 1 the offset sweep; so_common is the",
                        "* sweep's common mode, taken from the macro's run.",
                        ".param so_part = 0", ".param so_common = 0",
                        f".param sense_supply = {{{supply}}}", f".param sense_start = {ns(SWEEP_START)}",
                        ".include ../spice/wramlet.sp", "", ".if (so_part == 0)", lines[at - 1]]
    # A split just at an amp's offset arrives with one bitline where the
    # undischarged bitlines are at sense enable and the other a little below.
    # That level is the mean of the 16 higher bitlines, tracked until column
    # 0's SAE first rises and then held, and the sweep's common mode is 30 mV
    # below it, so that its widest step reaches it. These are bench parts: the
    # B sources draw no current from the macro.
    high = " + ".join(f"max(v(xdut.xcore.bl{column}), v(xdut.xcore.blb{column}))" for column in range(BITS))
    lines += ["* ---------------------------------------------------------------- common mode at sense enable",
              f"Bso_track so_track 0 V=({high})/{BITS} - 0.03",
              f"Bso_sae so_sae 0 V={sae(0)}",
              "Dso_peak so_sae so_peak so_ideal",
              "Cso_peak so_peak 0 1p",
              f"Bso_gate so_gate 0 V={{{supply}/2}} - v(so_peak)",
              "Sso_hold so_track so_common so_gate 0 so_switch",
              "Cso_common so_common 0 1p",
              ".model so_ideal d(is=1e-12 n=0.1)",
              ".model so_switch sw vt=0 vh=0.01 ron=100 roff=1e15", ""]
    saved = [f"v(xdut.xcore.bl{column}) v(xdut.xcore.blb{column}) {sae(column)}"
             for column in range(BITS)]
    # .save cards, since a save command would drop the sweep's own .save list
    lines += [".save v(vdd)", f".save v(xdut.xcore.wl{word})", *(f".save {probes}" for probes in saved),
              ".save v(so_common)",
              ".else", "* ---------------------------------------------------------------- offset sweep",
              "Vso_common so_common 0 {so_common}", ".include sense_offsets.inc", ".endif", "", *options]
    lines += [".control", "run",
              f"meas tran supply find v(vdd) at={ns(FIRST_EDGE)}", "let half = supply/2",
              f"meas tran common find v(so_common) at={ns(held)}", "let common_mv = common*1e3",
              'echo "common_mv = $&common_mv"',
              "echo \"* bitline splits at sense enable, volts\" > splits.txt"]
    lines += split_measures(word, rises[2], "", "splits.txt")
    lines += ['echo "wl_sae_ns = $&wl_sae"', 'echo "split_mv = $&split_mv"']
    if spd:
        lines += split_measures(word, rises[3], "_lp")
        lines += ['echo "lp_wl_sae_ns = $&wl_sae_lp"', 'echo "lp_split_mv = $&split_mv_lp"']
    lines += ["alterparam so_part = 1", "alterparam so_common = $&common", "reset",
              f"set so_start = {SWEEP_START:.7g}",
              f"tran 20p {ns(SWEEP_STOP)} 0 0.5n uic",
              ".endc", "", ".include sense_decisions.inc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- late DONE
# CK high times of the two sweeps, and the cycles around them
LATE_COARSE_FIRST = 0.9e-9     # first CK high time of the coarse sweep
LATE_COARSE_STEP = 0.1e-9
LATE_FINE_STEP = 2e-12
LATE_FINE_READS = 49           # the 2 ps points strictly inside one coarse step
LATE_SAMPLE = 50e-12           # DOUT is sampled this long before each CK rise
LATE_FULL_WIDTH = 0.3e-9       # a full LE stays above half supply this long
LATE_TAU = 0.02                # volts, width of the address feedback's switch


# LE is full when it peaks within 10% of the supply and stays above half
# supply for LATE_FULL_WIDTH or longer, which the latch needs to load and
# which the sequencer's LE hold delay exceeds at every corner; it is
# absent when it stays below 10% of the supply. Anything else is a runt.
def late_measures(tag, times, le):
    """Control lines that count bad reads and runt LE pulses between CK rises at times.

    The counts are {tag}_bad and {tag}_runt, and {tag}new{k} is 1 where read k
    loaded the complement of the word before it.
    """
    out = [f"let le_above = {le} gt half", f"let {tag}_bad = 0", f"let {tag}_runt = 0"]
    for read in range(len(times)):
        out.append(f"let {tag}t{read} = {times[read]} - {LATE_SAMPLE:g}")
        for bit in range(BITS):
            out.append(f"meas tran {tag}s{read}b{bit} find v(dout{bit}) at=$&{tag}t{read}")
    for read in range(len(times) - 1):
        sample, after = f"{tag}s{read}", f"{tag}s{read + 1}"
        changed = " + ".join(f"(({sample}b{bit} gt half) ne ({after}b{bit} gt half))" for bit in range(BITS))
        between = " + ".join(f"({after}b{bit} gt band)*({after}b{bit} lt supply - band)" for bit in range(BITS))
        out += [f"let {tag}c{read} = {changed}", f"let {tag}o{read} = {between}",
                f"let {tag}new{read} = ({tag}c{read} eq {BITS})*({tag}o{read} eq 0)",
                f"let {tag}_bad = {tag}_bad + 1 - ({tag}c{read} eq 0)*({tag}o{read} eq 0) - {tag}new{read}",
                f"let {tag}u{read} = {times[read]} + {LATE_SAMPLE:g}",
                f"meas tran {tag}pk{read} max {le} from=$&{tag}u{read} to=$&{tag}t{read + 1}",
                f"meas tran {tag}w{read} integ le_above from=$&{tag}u{read} to=$&{tag}t{read + 1}",
                f"let {tag}full{read} = ({tag}pk{read} gt supply - band)*({tag}w{read} ge {LATE_FULL_WIDTH:g})",
                f"let {tag}_runt = {tag}_runt + 1 - {tag}full{read} - ({tag}pk{read} lt band)"]
    return out


def late_done_deck(name, title, spd, supply, coarse_reads, low, setup_period, half_period):
    """Reads whose CK high time steps across the point where DONE meets the CK fall.

    Every read returns the complement of what DOUT holds: the address pins
    follow the inverse of DOUT0 (word 0 holds 0x0000 and word 15 0xFFFF), so
    a read that loads its word changes every bit, and one that does not
    leaves DOUT as it was. The first run sweeps the CK high time in
    LATE_COARSE_STEP steps; the second, after alterparam and reset, steps it
    by LATE_FINE_STEP over the coarse step where DOUT first took the new
    word. Each run counts two kinds of failure: a read whose DOUT is neither
    the old nor the new word, and an LE pulse that is neither full nor
    absent.

    The low phase must outlast the slowest read end, that of a grant that
    resolves after the CK fall, so that DONE is low before the next rise.
    With a shorter one the next read starts with DONE still high and takes a
    short LE that the runt count reports.
    """
    reads = max(coarse_reads, LATE_FINE_READS)
    setup = [("idle", 0, 0), ("write", 0, 0x0000), ("write", 15, 0xFFFF), ("read", 0, 0)]
    start = FIRST_EDGE + len(setup) * setup_period

    # set-up cycles from the schedule; the address follows DOUT0 from the read on
    pins = Pins()
    for pin in ("spd", "oen", "csn", "wen", "asched", "select"):
        pins.set(pin, 0.0, 0)
    pins.set("spd", POWER_UP, spd)
    pins.set("csn", POWER_UP + 1e-9, 1)
    points, high = [("0", "0")], f"{{{supply}}}"
    for index in range(len(setup)):
        rise = FIRST_EDGE + index * setup_period
        points += [(ns(rise), "0"), (ns(rise + EDGE), high),
                   (ns(rise + setup_period / 2), high), (ns(rise + setup_period / 2 + EDGE), "0")]
        change = rise + setup_period / 2
        kind, word, data = setup[index + 1] if index + 1 < len(setup) else ("read", 0, 0)
        pins.set("csn", change, int(kind == "idle"))
        pins.set("wen", change, int(kind != "write"))
        pins.set("asched", change, int(word == 15))
        for bit in range(BITS):
            pins.set(f"d{bit}", change, (data >> bit) & 1)
        if kind == "read":
            pins.set("select", change, 1)

    # swept cycles, each a CK high time of high_first + k*high_step and a
    # fixed low phase; cycles past the run's own count keep CK low
    rises = []
    for read in range(reads + 1):
        rise = f"{ns(start)} + {read}*({ns(low)} + high_first) + {read * (read - 1) // 2}*high_step"
        rises.append(rise)
        if read == reads:
            break
        high = f"high_first + {read}*high_step"
        level = f"{{({read} < swept_reads) ? {supply} : 0}}"
        points += [(f"{{{rise}}}", "0"), (f"{{{rise} + {ns(EDGE)}}}", level),
                   (f"{{{rise} + {high}}}", level), (f"{{{rise} + {high} + {ns(EDGE)}}}", "0")]
    # each run stops 1 ns after its last read's cycle
    stop = start + coarse_reads * (low + LATE_COARSE_FIRST) + coarse_reads * (coarse_reads - 1) // 2 * LATE_COARSE_STEP
    stop += 1e-9
    fine_stop = (f"{start:g} + {LATE_FINE_READS}*({low:g} + fine_first) + "
                 f"{LATE_FINE_READS * (LATE_FINE_READS - 1) // 2}*{LATE_FINE_STEP:g} + 1e-9")

    pin_names = ["csn", "wen", "oen", "spd", "asched", "select"] + [f"d{bit}" for bit in range(BITS)]
    le, done = "v(xdut.xcore.le)", "v(xdut.done)"
    lines = [f"{name} whole macro", HEADER.format(name=name, title=title)]
    lines += ["* ---------------------------------------------------------------- sweep",
              "* The first run's values; the control block sets the second run's.",
              f".param high_first = {ns(LATE_COARSE_FIRST)}",
              f".param high_step = {ns(LATE_COARSE_STEP)}",
              f".param swept_reads = {coarse_reads}", "",
              *macro_lines("addr addr addr addr", supply),
              "* ---------------------------------------------------------------- pins",
              "Vck ck_pin 0 pwl(" + " ".join(f"{time} {level}" for time, level in points) + ")",
              f"Rck ck_pin ck {SOURCE_OHMS}",
              *(pins.source(pin, supply) for pin in pin_names), "",
              "* ---------------------------------------------------------------- address",
              "* A bench part that draws no current from the macro. From the set-up read",
              "* on, every address pin takes the inverse of DOUT0, so each read asks for",
              "* the complement of the word that DOUT holds. The RC gives the pin an edge",
              "* of about 80 ps through the usual source resistance.",
              f"Baddr addr_source 0 V=v(asched)*(1 - v(select)/{{{supply}}}) + "
              f"v(select)*0.5*(1 - tanh((v(dout0) - {{{supply}}}/2)/{LATE_TAU}))",
              f"Raddr addr_source addr {SOURCE_OHMS}",
              "Caddr addr 0 0.36p", "",
              "* .save cards, which hold for the second run after reset as well",
              f".save v(vdd) v(ck) {le} {done} v(addr) " + " ".join(f"v(dout{bit})" for bit in range(BITS)),
              LEVEL_OPTIONS,
              f".tran 20p {ns(stop)} 0 0.5n uic", ""]

    def times_of(reads_here):
        return [f"({rise.replace('high_first', 'first').replace('high_step', 'step').replace('n', 'e-9')})"
                for rise in rises[:reads_here + 1]]

    lines += [".control",
              "run",
              f"meas tran supply find v(vdd) at={ns(FIRST_EDGE)}",
              "let half = supply/2", "let band = 0.1*supply",
              f"let first = {LATE_COARSE_FIRST:g}", f"let step = {LATE_COARSE_STEP:g}"]
    lines += late_measures("c", times_of(coarse_reads), le)
    # first coarse read that loads the new word
    lines += ["let found = 0", "let newest = 0"]
    for read in range(coarse_reads):
        high = LATE_COARSE_FIRST + read * LATE_COARSE_STEP
        lines += [f"let take = (found eq 0)*cnew{read}", f"let newest = newest + take*{high:g}",
                  "let found = found + take"]
    lines += ["set coarse_bad = \"$&c_bad\"", "set coarse_runt = \"$&c_runt\"",
              "set coarse_found = \"$&found\"", "set coarse_newest = \"$&newest\"",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata late_coarse.dat v(ck) {le} {done} v(dout0) v(dout15) v(addr)",
              f"let fine_first = newest - {LATE_COARSE_STEP:g} + {LATE_FINE_STEP:g}",
              "if found eq 0",
              "  let fine_first = first",
              "end",
              "alterparam high_first = $&fine_first",
              f"alterparam high_step = {ns(LATE_FINE_STEP)}",
              f"alterparam swept_reads = {LATE_FINE_READS}",
              f"let fine_stop = {fine_stop}",
              "reset", "tran 20p $&fine_stop 0 0.5n uic",
              f"meas tran supply find v(vdd) at={ns(FIRST_EDGE)}",
              "let half = supply/2", "let band = 0.1*supply",
              "let first = $coarse_newest", f"let first = first - {LATE_COARSE_STEP:g} + {LATE_FINE_STEP:g}",
              f"let step = {LATE_FINE_STEP:g}"]
    lines += late_measures("f", times_of(LATE_FINE_READS), le)
    # least CK high time from which every read of the fine sweep loads the new word
    lines += ["let every = 1", "let least = $coarse_newest"]
    for read in reversed(range(LATE_FINE_READS)):
        lines += [f"let every = every*fnew{read}", f"let least = every*(first + {read}*step) + (1 - every)*least"]
    lines += ["wrdata late_fine.dat v(ck) " + f"{le} {done} v(dout0) v(dout15) v(addr)",
              "let found = $coarse_found",
              "let bad_reads = $coarse_bad + f_bad", "let runt_le = $coarse_runt + f_runt",
              "let min_high_ns = least*1e9", f"let margin_ns = {half_period * 1e9:g} - min_high_ns",
              "if found eq 0",
              "  echo \"no coarse read loaded the new word\"",
              "else",
              "  echo \"bad_reads = $&bad_reads\"",
              "  echo \"runt_le = $&runt_le\"",
              "  echo \"min_high_ns = $&min_high_ns\"",
              "  echo \"margin_ns = $&margin_ns\"",
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(folder):
    folder = pathlib.Path(folder)
    decks = {
        "powerup": powerup_deck("powerup", "power-up in both modes with CK low and high, one deselected cycle"),
        "macro_fast": pattern_deck("macro_fast", "fast mode, 100 MHz, checkerboard and inverse", 10e-9, 1, "vdd"),
        "macro_lp": pattern_deck("macro_lp", "low-power mode, 20 MHz, checkerboard and inverse", 50e-9, 0, "vdd_lp"),
        "macro_200mhz": pattern_deck("macro_200mhz", "fast mode, 200 MHz, checkerboard and inverse", 5e-9, 1, "vdd"),
        "pattern2_fast": pattern_deck("pattern2_fast", "fast mode, 100 MHz, distinct words in a seeded order",
                                      10e-9, 1, "vdd", random_accesses()),
        "pattern2_lp": pattern_deck("pattern2_lp", "low-power mode, 20 MHz, distinct words in a seeded order",
                                    50e-9, 0, "vdd_lp", random_accesses()),
        "access": access_deck("access", "fast-mode read access and its stages", 10e-9, 1, "vdd"),
        "access_lp": access_deck("access_lp", "low-power read access and its stages", 50e-9, 0, "vdd_lp"),
        "standby": current_deck("standby", "standby current of the analog blocks", standby_accesses(), 50e-9, 0,
                                "vdd_lp", 200e-9, "leakage_ua"),
        "active": current_deck("active", "active power, alternating read and write", active_accesses(), 10e-9, 1,
                               "vdd", 100e-9, "power_uw"),
        "sense_fast": sense_deck("sense_fast", "fast-mode bitline split against sense-amp offsets", 10e-9, 1, "vdd"),
        "sense_lp": sense_deck("sense_lp", "low-power bitline split against sense-amp offsets", 50e-9, 0, "vdd_lp"),
        "late_done_fast": late_done_deck("late_done_fast", "fast-mode reads with DONE stepped across the CK fall",
                                         1, "vdd", 14, 5e-9, 6e-9, 5e-9),
        "late_done_lp": late_done_deck("late_done_lp", "low-power reads with DONE stepped across the CK fall",
                                       0, "vdd_lp", 28, 7e-9, 10e-9, 25e-9),
    }
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: macro_deck.py FOLDER")
    main(sys.argv[1])
