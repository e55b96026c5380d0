* clock gate pulse width ${cell} ${clock}: ${level} pulse of ${width_ps} ps, ${side_state} (when ${when}), ${start}, clock slew ${clock_slew_ps} ps, corner ${corner}
* The clock makes one pulse: its width is the time between the trip points of its two edges at
* Vss + pct * (Vdd - Vss). ${start_note}
* gclk_max and gclk_min are ${pin}'s highest and lowest values from ${t_from_ps} ps on, where the pulse
* can begin; clk_to_gclk is the delay of its first rise from the clock's first rise after that, and iq_end
* the latch's IQ at the run's end.${waveform_note}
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
xdut ${ports} ${cell}
cload out 0 ${load_ff}f
${storage}
.tran ${tstep_ps}p ${t_run_ps}p
.control
run
meas tran gclk_max max v(out) from=${t_from_ps}p to=${t_end_ps}p
meas tran gclk_min min v(out) from=${t_from_ps}p to=${t_end_ps}p
meas tran clk_to_gclk trig v(clk) val=${v_in} td=${t_from_ps}p ${first_edge}=1 targ v(out) val=${v_out} td=${t_from_ps}p ${first_edge}=1
meas tran iq_end find v(${iq_node}) at=${t_end_ps}p${waveform}
.endc
.end
