* constraint probe ${cell} ${constraint} ${data_pin} ${data_edge} against ${clock} ${clock_edge}: margin ${margin_ps} ps, data slew ${data_slew_ps} ps, clock slew ${clock_slew_ps} ps, corner ${corner}
* The data edge sits ${margin_ps} ps on the relaxed side of the clock edge (50% points). The run ends
* once the output has settled at its new value, else at a stop time taken from the relaxed clock-to-Q;
* whether the flop captured is read from the output's last value (q_final), which always exists, and
* clock-to-Q only on a run that captured.
.include "${models}"
.include "${netlist}"
* the grid point's temperature (the kit's 25 C); KLU is several times faster than SPARSE on these netlists
.temp ${temp_c}
* convergence aid: ${aid_name}
* rshunt ties every node to node 0, which lies at Vss: a floating net of a latch is pulled toward a rail
.options klu ${aid} ${probe_options}
vdd vdd 0 ${vdd}
vss vss 0 ${vss}
${side_sources}
vclk clk 0 pwl(${clock_pwl})
vdata data 0 pwl(${data_pwl})
xdut ${ports} ${cell}
cload out 0 ${load_ff}f
${storage}
${start}
.tran ${tstep_ps}p ${t_end_ps}p
.control
* end the run once the output has settled at its new value
stop when v(out) ${stop_cmp} ${v_settled}
run
let q_final = v(out)[length(v(out)) - 1]
print q_final
meas tran clk_to_q trig v(clk) val=${v_in} ${clock_edge}=1 targ v(out) val=${v_out} ${out_edge}=1
.endc
.end
