#!/usr/bin/env python3
# ============================================================================
# sense_offsets_gen.py  writes the 128-amp offset sweep fragment
# ============================================================================
"""Type out benches/sense_offsets.inc, a regular netlist of 128 sense amps, and
benches/sense_decisions.inc, the control block that samples their decisions."""

import argparse
import pathlib

# ---------------------------------------------------------------- sweep
AMPS          = 128
# 4 mV steps where the offsets are, coarse tails for the few beyond
LEVELS_MV     = [-60, -40] + list(range(-28, 29, 4)) + [40, 60]
LEVELS        = len(LEVELS_MV)
START_NS      = 1.0
PERIOD_NS     = 1.5
DONE_NS       = 0.5
STROBE_NS     = 1.1
RELEASE_NS    = 1.2
EDGE_NS       = 0.08

BANNER = """\
* ============================================================================
* sense_offsets.inc  offset sweep of 128 sense amps
* ============================================================================
"""


def level_mv(index):
    return LEVELS_MV[index]


def staircase():
    """PWL points of half the differential input, BL above the common mode."""
    points = []
    for index in range(LEVELS):
        edge = START_NS + (index - 1) * PERIOD_NS + RELEASE_NS
        value = "%g" % (level_mv(index) / 2000.0)
        if index == 0:
            points.append("0 %s" % value)
        else:
            points.append("%.3fn %s" % (edge, previous))
            points.append("%.3fn %s" % (edge + EDGE_NS, value))
        previous = value
    return points


def pulses(rise_ns, fall_ns):
    """PWL points of a control that is high from rise to fall in every step."""
    points = ["0 0"]
    for index in range(LEVELS):
        base = START_NS + index * PERIOD_NS
        points += ["%.3fn 0" % (base + rise_ns),
                   "%.3fn {sense_supply}" % (base + rise_ns + EDGE_NS),
                   "%.3fn {sense_supply}" % (base + fall_ns),
                   "%.3fn 0" % (base + fall_ns + EDGE_NS)]
    return points


def pwl(name, plus, points):
    lines = ["%s %s 0 PWL(" % (name, plus)]
    for position in range(0, len(points), 4):
        lines.append("+ " + "  ".join(points[position:position + 4]))
    lines[-1] += ") td={sense_start}"
    return lines


def fragment():
    """The sweep's stimulus and its 128 amps, a netlist with no control lines."""
    end_ns = START_NS + LEVELS * PERIOD_NS
    out = [BANNER.rstrip("\n"), ""]
    out += ["* The including deck sets sense_supply and sense_start and drives node",
            "* so_common at the common mode that its own bitlines gave at sense",
            "* enable. It runs the transient to at least sense_start + %.1f ns," % end_ns,
            "* sets the control variable so_start to sense_start in seconds, and then",
            "* includes sense_decisions.inc, whose sampling must follow the transient.",
            "* Written by scripts/sense_offsets_gen.py.",
            ""]
    out += ["* ---------------------------------------------------------------- stimulus",
            "* %d levels from %d mV to %d mV, one sense cycle each" % (LEVELS, LEVELS_MV[0], LEVELS_MV[-1]),
            "* SENSE is held high and DONE strobes, so SAE follows DONE alone.",
            "* Each level starts as the previous DONE falls, to save time steps.",
            "* Both inputs sit either side of so_common.",
            "VSO_VDD so_vdd 0 {sense_supply}"]
    out += pwl("VSO_HALF", "so_half", staircase())
    out += ["BSO_BL so_bl_source 0 V=v(so_common)+v(so_half)",
            "BSO_BLB so_blb_source 0 V=v(so_common)-v(so_half)"]
    out += ["VSO_SENSE so_sense_source 0 {sense_supply}"]
    out += pwl("VSO_DONE", "so_done_source", pulses(DONE_NS, RELEASE_NS))
    out += ["VSO_WREN so_wren_source 0 0",
            "BSO_DIFF so_diff 0 V=v(so_bl_source)-v(so_blb_source)",
            ""]
    out += ["* ---------------------------------------------------------------- amps",
            "* 1 kohm and 30 fF a bitline, 2 fF an output for the output driver's gate"]
    for amp in range(AMPS):
        tag = "%03d" % amp
        out += ["RSO_BL_%s    so_bl_source    so_bl_%s    1k" % (tag, tag),
                "RSO_BLB_%s   so_blb_source   so_blb_%s   1k" % (tag, tag),
                "RSO_SENSE_%s so_sense_source so_sense_%s 500" % (tag, tag),
                "RSO_DONE_%s  so_done_source  so_done_%s  500" % (tag, tag),
                "RSO_WREN_%s  so_wren_source  so_wren_%s  500" % (tag, tag),
                "XSO_CBL_%s   so_bl_%s  0 cparasitic c=30f" % (tag, tag),
                "XSO_CBLB_%s  so_blb_%s 0 cparasitic c=30f" % (tag, tag),
                "XSO_CQ_%s    so_q_%s   0 cparasitic c=2f" % (tag, tag),
                "XSO_CQB_%s   so_qb_%s  0 cparasitic c=2f" % (tag, tag),
                "XSO_AMP_%s   so_bl_%s so_blb_%s so_sense_%s so_done_%s so_wren_%s so_q_%s so_qb_%s so_vdd 0 sense_amp"
                % ((tag,) * 8)]
    out += [""]
    saves = ["v(so_diff)", "v(so_vdd)"] + ["v(so_q_%03d) v(so_qb_%03d)" % (amp, amp) for amp in range(AMPS)]
    out += [".save " + " ".join(saves[:2])]
    for position in range(2, len(saves), 4):
        out.append("+ " + " ".join(saves[position:position + 4]))
    return out


def decisions():
    """Control block: Q less QB of every amp at each level's strobe, into sense_decisions.txt."""
    out = [BANNER.replace("sense_offsets.inc  offset sweep of 128 sense amps",
                          "sense_decisions.inc  decisions of the 128-amp offset sweep").rstrip("\n"), "",
           "* Included after the transient of sense_offsets.inc has run, with the",
           "* control variable so_start set to the sweep's sense_start in seconds.",
           "* Written by scripts/sense_offsets_gen.py.", "",
           "* ---------------------------------------------------------------- decisions",
           "* Q less QB of every amp at each level's strobe, one row a level",
           ".control",
           "set so_run = $curplot",
           "let so_strobe = vector(%d) * %gn + %gn + $so_start" % (LEVELS, PERIOD_NS, START_NS + STROBE_NS),
           "setplot new",
           "let time = {$so_run}.so_strobe",
           "setscale time",
           "let so_diff = interpolate({$so_run}.v(so_diff))",
           "let so_supply = interpolate({$so_run}.v(so_vdd))"]
    names = ["so_diff", "so_supply"]
    for amp in range(AMPS):
        out.append("let so_d_%03d = interpolate({$so_run}.v(so_q_%03d)) - interpolate({$so_run}.v(so_qb_%03d))"
                   % (amp, amp, amp))
        names.append("so_d_%03d" % amp)
    out += ["set wr_singlescale",
            "set wr_vecnames",
            "wrdata sense_decisions.txt " + " ".join(names),
            "setplot {$so_run}"]
    out.append(".endc")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="benches/sense_offsets.inc")
    parser.add_argument("decisions", nargs="?", default="benches/sense_decisions.inc")
    arguments = parser.parse_args()
    pathlib.Path(arguments.output).write_text("\n".join(fragment()) + "\n")
    pathlib.Path(arguments.decisions).write_text("\n".join(decisions()) + "\n")


if __name__ == "__main__":
    main()
