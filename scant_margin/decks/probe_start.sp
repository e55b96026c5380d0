* probe start ${cell} ${constraint} ${data_pin} ${data_edge} against ${clock} ${clock_edge}: inputs before their first edge, load ${load_ff} fF, corner ${corner}
* The constraint probe's circuit with its inputs held at their levels before the first edge: its
* operating point, the state every probe of this check and data edge starts from, written as raw data.
* The probes take it as .nodeset, so that their own operating point needs no gmin stepping.
.include "${models}"
.include "${netlist}"
* the grid point's temperature (the kit's 25 C); KLU is several times faster than SPARSE on these netlists
.temp ${temp_c}
* the probe's options: rshunt 1e11 lets the operating point of DFFHQNx1's latches converge
.options klu rshunt=1e11 ${probe_options}
vdd vdd 0 ${vdd}
vss vss 0 ${vss}
vclk clk 0 ${clock_level}
vdata data 0 ${data_level}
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
