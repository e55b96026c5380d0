# Scan chain constraints
# Units as the library: ps, fF
create_clock -name clk -period 400 [get_ports clk]
# An ideal clock reaches CLK with no slew; propagate it so the port transition does.
set_propagated_clock [all_clocks]

# Time the ports
set_input_delay 50 -clock clk [get_ports {scan_enable scan_in data[*]}]
set_output_delay 50 -clock clk [get_ports {data_inverted[*]}]
# 2 fF on each QN puts the SI slew of the next flop between the 20 and 40 ps index points.
set_load 2 [get_ports {data_inverted[*]}]

# Drive the ports
# 30 ps lies between the 20 and 40 ps index points, so the CLK slew at the flops is interpolated.
set_input_transition 30 [get_ports clk]
# 45 ps into INVx1 puts the D slew of chain_1 between the 10 and 20 ps index points.
set_input_transition 45 [get_ports {scan_enable scan_in data[*]}]
