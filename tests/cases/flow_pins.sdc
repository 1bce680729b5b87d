current_design ctrl

set clk_period 8.0

create_clock -name CK -period $clk_period [get_ports CK]

set registered_inputs [get_ports {CSN WEN SPD A[*] D[*]}]

set_input_delay  -clock CK -max 1.5  $registered_inputs
set_input_delay  -clock CK -min 0.3  $registered_inputs
set_input_delay  -clock CK -max 4.0  [get_ports DONE]
set_input_delay  -clock CK -min 0.5  [get_ports DONE]

set_output_delay -clock CK -max 2.0  [all_outputs]
