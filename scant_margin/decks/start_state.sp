* start state ${cell}: ${clock} at rest, ${data_pin} at ${data_level} V, load ${load_ff} fF, corner ${corner}
* The circuit of a clocked cell's deck with its inputs held at their levels before the first edge:
* its operating point, written as raw data, which the deck then takes as .nodeset so that its own
* operating point needs no gmin stepping.
.include "${models}"
.include "${netlist}"
* the grid point's temperature (the kit's 25 C); KLU is several times faster than SPARSE on these netlists
.temp ${temp_c}
* convergence aid: ${aid_name}
* rshunt ties every node to node 0, which lies at Vss: a floating net of a latch is pulled toward a rail
.options klu ${aid} ${options}
vdd vdd 0 ${vdd}
vss vss 0 ${vss}
vclk clk 0 ${clock_level}
vdata data 0 ${data_level}${side_sources}
xdut ${ports} ${cell}
cload out 0 ${load_ff}f
${storage}
.tran 0.01p 0.01p
.control
set filetype=ascii
run
write start.raw
.endc
.end
