* latch setup probe ${cell} ${constraint} ${data_pin} ${data_edge} against ${clock} ${closing_edge} (closing): margin ${margin_ps} ps, data slew ${data_slew_ps} ps, clock slew ${clock_slew_ps} ps, corner ${corner}
* ${clock} holds the latch open from the operating point, where ${pin} follows the old data, and closes
* it once, its 50% point at ${t_close_ps} ps. The data edge sits ${margin_ps} ps before the closing edge
* (50% points). Whether ${pin} settled at the new value, within 10% of the window from its rail, is
* read from values that always exist: q_settled, 10% past the relaxed D-to-settled, and q_final at the
* end of the run. D-to-Q is read only on a run that settled; clk_final shows that the latch closed.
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
meas tran q_settled find v(out) at=${t_settled_ps}p
meas tran q_final find v(out) at=${t_end_ps}p
meas tran clk_final find v(clk) at=${t_end_ps}p
meas tran d_to_q trig v(data) val=${v_data} ${data_edge}=1 targ v(out) val=${v_out} ${out_edge}=1
meas tran d_to_settled trig v(data) val=${v_data} ${data_edge}=1 targ v(out) val=${v_settled} ${out_edge}=1
.endc
.end
