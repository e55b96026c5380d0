* clock-to-Q ${cell} ${clock}->${pin}: clock ${clock_edge}, data ${data_pin} held at ${data_level}, clock slew ${slew_ps} ps, load ${load_ff} fF, corner ${corner}
* The data has settled long before the clock edge; .ic on the storage nets starts ${pin} at its old
* value, so the run simulates one capture edge. Trip points at Vss + pct * (Vdd - Vss).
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
${start}
.tran ${tstep_ps}p ${tmax_ps}p
.control
* end the run once the output is past its last trip point
stop when v(out) ${stop_cmp} ${v_stop}
run
meas tran cell_delay trig v(clk) val=${v_in} ${in_edge}=1 targ v(out) val=${v_out} ${out_edge}=1
meas tran transition trig v(out) val=${v_slew_from} ${out_edge}=1 targ v(out) val=${v_slew_to} ${out_edge}=1
.endc
.end
