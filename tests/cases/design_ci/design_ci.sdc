# CI correlation design constraints
# Units as the library: ps, fF
create_clock -name clk -period 1000 [get_ports clk]
# An ideal clock reaches CLK with no slew; propagate it so the port transition does.
set_propagated_clock [all_clocks]

# Time the ports
set_input_delay 100 -clock clk [get_ports {data_in[*]}]
set_output_delay 50 -clock clk [get_ports {chain_out[*] hold_out logic_out[*]}]
set_load 2 [get_ports {chain_out[*] hold_out logic_out[*]}]

# Drive the ports
set_input_transition 20 [get_ports {clk data_in[*]}]

# Group the paths
group_path -name reg2reg -from [all_registers] -to [all_registers]
group_path -name in2reg -from [all_inputs] -to [all_registers]
group_path -name reg2out -from [all_registers] -to [all_outputs]
