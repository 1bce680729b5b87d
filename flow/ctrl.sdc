# ============================================================================
# ctrl.sdc  sequencer constraints, fast mode at 100 MHz
# ============================================================================

current_design ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# The platform's synthesis settings read the period from clk_period.
set clk_period 10.0

create_clock -name CK -period $clk_period [get_ports CK]
set_clock_uncertainty -setup 0.20 [get_clocks CK]
set_clock_uncertainty -hold  0.05 [get_clocks CK]

# CK low is data to the cycle flag's reset gate. The clock stops there, so
# the flag's reset is timed by recovery and removal checks.
set_sense -type clock -stop_propagation -clocks [get_clocks CK] [get_pins fin_gate/A2]

# CK low is also the end request to the mutex in the core, so the clock
# stops at that gate too and END_REQUEST is timed as data.
set_sense -type clock -stop_propagation -clocks [get_clocks CK] [get_pins end_request/A]

# fin holds the reset through fin_gate and fin_inverter. The loop is cut at
# the hold input, the arc the timer picks by itself, so that it is named.
set_disable_timing -from A1 -to Y [get_cells fin_gate]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

set registered_inputs [get_ports {CSN WEN SPD A[*] D[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

set_input_delay  -clock CK -max 2.0  $registered_inputs
set_input_delay  -clock CK -min 0.2  $registered_inputs

# DONE comes from the replica column in the core, and the mutex's grants
# follow it. Their budget ends 1 ns before the CK falling edge of a
# fast-mode cycle.
set_input_delay  -clock CK -max 4.0  [get_ports {DONE LE_GRANT END_GRANT}]
set_input_delay  -clock CK -min 0.5  [get_ports {DONE LE_GRANT END_GRANT}]

set_output_delay -clock CK -max 2.0  [all_outputs]
set_output_delay -clock CK -min 0.0  [all_outputs]
