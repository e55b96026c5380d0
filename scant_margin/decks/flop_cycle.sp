* clock cycle before a flop probe ${cell} ${constraint} ${data_pin} ${data_edge} against ${clock} ${clock_edge}: data slew ${data_slew_ps} ps, clock slew ${clock_slew_ps} ps, corner ${corner}
* From the operating point a first ${clock} edge stores the old level; for a hold check ${data_pin} then
* moves to its pre-edge level, and for a setup check it keeps the stored level; the clock then moves to its
* inactive level and rests. The deck writes every net as raw data from ${t_rest_ps} ps to its last point:
* the states that the probes and the relaxed run of this entry start from.
.include "${models}"
.include "${netlist}"
* the grid point's temperature (the kit's 25 C); KLU is several times faster than SPARSE on these netlists
.temp ${temp_c}
* convergence aid: ${aid_name}
* rshunt ties every node to node 0, which lies at Vss: a floating net of a latch is pulled toward a rail
.options klu ${aid} ${options}
vdd vdd 0 ${vdd}
vss vss 0 ${vss}
${side_sources}
vclk clk 0 pwl(${clock_pwl})
vdata data 0 pwl(${data_pwl})
xdut ${ports} ${cell}
cload out 0 ${load_ff}f
${storage}
${start}
.tran ${snapshot_ps}p ${t_last_ps}p ${t_rest_ps}p ${tstep_ps}p
.control
set filetype=ascii
run
linearize
write cycle.raw
.endc
.end
