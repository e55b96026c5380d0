* clock gate arc ${cell} ${clock}->${pin}: clock ${clock_edge}, ${side_state}, IQ ${iq}, slew ${slew_ps} ps, load ${load_ff} fF, corner ${corner}
* The enables are held from the start; .ic on the latch's nets starts IQ at ${iq}, the value latched
* before the edge (with ${clock} high the latch is closed and keeps it whatever the enables).
* Trip points at Vss + pct * (Vdd - Vss).
.include "${models}"
.include "${netlist}"
* the grid point's temperature (the kit's 25 C); KLU is several times faster than SPARSE on these netlists
.temp ${temp_c}
* convergence aid: ${aid_name}
* rshunt ties every node to node 0, which lies at Vss: a floating net of a latch is pulled toward a rail
.options klu ${aid}
vdd vdd 0 ${vdd}
vss vss 0 ${vss}
${side_sources}
vclk clk 0 pwl(${pwl})
xdut ${ports} ${cell}
cload out 0 ${load_ff}f
${storage}
.tran ${tstep_ps}p ${tmax_ps}p
.control
* end the run once the output is past its last trip point
stop when v(out) ${stop_cmp} ${v_stop}
run
meas tran cell_delay trig v(clk) val=${v_in} ${in_edge}=1 targ v(out) val=${v_out} ${out_edge}=1
meas tran transition trig v(out) val=${v_slew_from} ${out_edge}=1 targ v(out) val=${v_slew_to} ${out_edge}=1
.endc
.end
