#!/usr/bin/env python3
# ============================================================================
# make_flow_pin_cases.py  writes the input-pin timing cases
# ============================================================================
import os

HERE = os.path.dirname(os.path.abspath(__file__))
PERIOD = 8.0
LATEST = 1.5
EARLIEST = 0.3

# Setup and hold times the known case must give back, in ns
SETUP = {
    "slow": {"A": 0.620, "D": 0.710, "WEN": 0.550, "CSN": 0.800, "SPD": 0.480},
    "fast": {"A": 0.310, "D": 0.360, "WEN": 0.270, "CSN": 0.420, "SPD": 0.240},
}
HOLD = {
    "slow": {"A": -0.120, "D": -0.150, "WEN": 0.040, "CSN": -0.210, "SPD": 0.070},
    "fast": {"A": -0.030, "D": -0.060, "WEN": 0.110, "CSN": -0.090, "SPD": 0.020},
}
PORTS = {"A": "A[2]", "D": "D[13]", "WEN": "WEN", "CSN": "CSN", "SPD": "SPD"}

SDC = """\
current_design ctrl

set clk_period {period}

create_clock -name CK -period $clk_period [get_ports CK]

set registered_inputs [get_ports {{CSN WEN SPD A[*] D[*]}}]

set_input_delay  -clock CK -max {latest}  $registered_inputs
set_input_delay  -clock CK -min {earliest}  $registered_inputs
{done}
set_output_delay -clock CK -max 2.0  [all_outputs]
"""

DONE_DELAYS = """\
set_input_delay  -clock CK -max 4.0  [get_ports DONE]
set_input_delay  -clock CK -min 0.5  [get_ports DONE]
"""


def path_text(start, corner, kind, slack, external, capture, sense="rise"):
    arrival = external + 0.4321
    required = arrival + slack if kind == "max" else arrival - slack
    rule = "-" * 61
    return (
        f"Startpoint: {start} (input port clocked by CK)\n"
        f"Endpoint: flop (rising edge-triggered flip-flop clocked by CK)\n"
        f"Path Group: CK\n"
        f"Path Type: {kind}\n"
        f"Corner: {corner}\n\n"
        f"    Delay      Time   Description\n{rule}\n"
        f"   0.0000    0.0000   clock CK (rise edge)\n"
        f"   0.0000    0.0000   clock network delay (propagated)\n"
        f"{external:9.4f} {external:9.4f} v input external delay\n"
        f"   0.4321 {arrival:9.4f} v flop/D (sg13g2_dfrbpq_1)\n"
        f"          {arrival:9.4f}   data arrival time\n\n"
        f"{capture:9.4f} {capture:9.4f}   clock CK ({sense} edge)\n"
        f"          {required:9.4f}   data required time\n{rule}\n"
        f"          {required:9.4f}   data required time\n"
        f"          {-arrival:9.4f}   data arrival time\n{rule}\n"
        f"          {slack:9.4f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})\n\n\n"
    )


def report(start, corner, kind, slacks, external, capture, sense="rise"):
    return "".join(path_text(start, corner, kind, slack, external, capture, sense)
                   for slack in slacks)


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)


# ---------------------------------------------------------------- known answers
# Each report holds its group's worst path and one 0.25 ns better, the worst
# first and last in turn.
folder = os.path.join(HERE, "flow_pins")
os.makedirs(folder, exist_ok=True)
write(os.path.join(HERE, "flow_pins.sdc"),
      SDC.format(period=PERIOD, latest=LATEST, earliest=EARLIEST, done=DONE_DELAYS))

turn = 0
for corner in ("slow", "fast"):
    for group, port in PORTS.items():
        for check, kind, external, capture, figure in (
                ("setup", "max", LATEST, PERIOD, PERIOD - LATEST - SETUP[corner][group]),
                ("hold", "min", EARLIEST, 0.0, EARLIEST - HOLD[corner][group])):
            slacks = [figure, figure + 0.25]
            if turn % 2:
                slacks.reverse()
            turn += 1
            write(os.path.join(folder, f"6_{check}_{corner}_{group}.rpt"),
                  report(port, corner, kind, slacks, external, capture))

# ---------------------------------------------------------------- bad input
# a path from another group
write(os.path.join(HERE, "flow_pins_wrong_start.rpt"),
      report("D[3]", "slow", "max", [5.9], LATEST, PERIOD))

# captured on the falling edge, half a period on
write(os.path.join(HERE, "flow_pins_fall_edge.rpt"),
      report("A[0]", "slow", "max", [1.9], LATEST, PERIOD / 2, "fall"))

# an input delay other than the constraint's
write(os.path.join(HERE, "flow_pins_other_delay.rpt"),
      report("A[0]", "slow", "max", [5.9], 2.0, PERIOD))

# the slack line cut short
text = report("A[0]", "slow", "max", [5.9], LATEST, PERIOD)
write(os.path.join(HERE, "flow_pins_garbled.rpt"), text.replace("5.9000   slack (MET)", "5.9000   sla"))

# registered inputs with a max delay only
write(os.path.join(HERE, "flow_pins_no_min.sdc"),
      SDC.format(period=PERIOD, latest=LATEST, earliest=EARLIEST, done="")
      .replace(f"set_input_delay  -clock CK -min {EARLIEST}  $registered_inputs\n", ""))
