* pulse width ${cell} ${clock}: ${level} pulse of ${width_ps} ps, ${data_pin} held at ${data_level} V (when ${when}), clock slew ${clock_slew_ps} ps, corner ${corner}
* The clock starts at ${clock_start} V and makes one pulse: its width is the time between the trip
* points of its two edges at Vss + pct * (Vdd - Vss). The ${holder} captures at the pulse's ${capture} edge;
* .ic on the storage nets starts ${pin} at its old value. Whether it captured is read from a value
* that always exists (q_final), and clock-to-Q from the capture edge only on a run that captured.
.include "${models}"
.include "${netlist}"
* the grid point's temperature (the kit's 25 C); KLU is several times faster than SPARSE on these netlists
.temp ${temp_c}
* convergence aid: ${aid_name}
* rshunt ties every node to node 0, which lies at Vss: a floating net of a latch is pulled toward a rail
.options klu ${aid} ${probe_options}
vdd vdd 0 ${vdd}
vss vss 0 ${vss}
vclk clk 0 pwl(${clock_pwl})
vdata data 0 ${data_level}${side_sources}
xdut ${ports} ${cell}
cload out 0 ${load_ff}f
${storage}
${start}
.tran ${tstep_ps}p ${t_run_ps}p
.control
run
meas tran q_final find v(out) at=${t_end_ps}p
meas tran clk_to_q trig v(clk) val=${v_in} ${capture_edge}=1 targ v(out) val=${v_out} ${out_edge}=1
.endc
.end
