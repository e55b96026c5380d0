* clock gate probe ${cell} ${constraint} ${enable} ${enable_edge} (${cycle} cycle), ${other} low: margin ${margin_ps} ps, enable slew ${enable_slew_ps} ps, clock slew ${clock_slew_ps} ps, corner ${corner}
* ${clock} rises once, its 50% point at ${t_rise_ps} ps, and falls ${clock_high_ps} ps later (50% points);
* the enable edge sits ${margin_ps} ps on the relaxed side of the rise (50% points). Before the rise the
* latch is open and IQ follows the enables from the operating point. The run ends ${tail_ps} ps after
* the fall's 50% point at ${t_fall_ps} ps. gclk_peak is ${pin}'s highest value over the run;
* gclk_high_at and gclk_dip_at are the times it first rises through and first falls back through 90%
* of the window, clk_to_gclk the delay of its rise from the clock's.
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
venable enable 0 pwl(${enable_pwl})
xdut ${ports} ${cell}
cload out 0 ${load_ff}f
.tran ${tstep_ps}p ${t_end_ps}p
.control
run
meas tran gclk_peak max v(out) from=0p to=${t_end_ps}p
meas tran clk_to_gclk trig v(clk) val=${v_in} rise=1 targ v(out) val=${v_out} rise=1
meas tran gclk_transition trig v(out) val=${v_low} rise=1 targ v(out) val=${v_high} rise=1
meas tran gclk_high_at when v(out)=${v_high} rise=1
meas tran gclk_dip_at when v(out)=${v_high} fall=1
.endc
.end
