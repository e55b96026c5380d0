* latch hold probe ${cell} ${constraint} ${data_pin} ${data_edge} against ${clock} ${closing_edge} (closing): margin ${margin_ps} ps, data slew ${data_slew_ps} ps, clock slew ${clock_slew_ps} ps, corner ${corner}
* ${clock} holds the latch open from the operating point, where ${pin} follows the old data, and closes
* it once, its 50% point at ${t_close_ps} ps. The data edge sits ${margin_ps} ps after the closing edge
* (50% points). q_max and q_min bound ${pin} from the closing edge's 50% point to the end of the run,
* twice the relaxed D-to-Q and D-to-settled past the last input edge, where a disturbance that the data
* edge passes into the closed latch has reached ${pin}; clk_final shows that the latch closed.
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
vdata data 0 pwl(${data_pwl})
xdut ${ports} ${cell}
cload out 0 ${load_ff}f
${storage}
.tran ${tstep_ps}p ${t_run_ps}p
.control
run
meas tran q_max max v(out) from=${t_close_ps}p to=${t_end_ps}p
meas tran q_min min v(out) from=${t_close_ps}p to=${t_end_ps}p
meas tran clk_final find v(clk) at=${t_end_ps}p
.endc
.end
