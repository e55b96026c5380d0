# Clock-gated flop bank constraints
# Units as the library: ps, fF
create_clock -name clk -period 400 [get_ports clk]
# An ideal clock reaches CLK with no slew; propagate it so the port transition does.
set_propagated_clock [all_clocks]

# Time the ports
set_input_delay 50 -clock clk [get_ports {idle scan_enable data[*]}]
set_output_delay 50 -clock clk [get_ports {data_inverted[*]}]
set_load 2 [get_ports {data_inverted[*]}]

# Drive the ports
# 30 ps lies between the 20 and 40 ps index points, so the CLK slew at the clock gate is interpolated.
set_input_transition 30 [get_ports clk]
set_input_transition 30 [get_ports {idle scan_enable data[*]}]
