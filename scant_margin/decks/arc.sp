* combinational arc ${cell} ${related_pin}->${pin}: input ${in_edge}, slew ${slew_ps} ps, load ${load_ff} fF, corner ${corner}
* The input follows the library's normalized_driver_waveform between Vss and Vdd of the grid point;
* every trip point is Vss + pct * (Vdd - Vss).
.include "${models}"
.include "${netlist}"
* the grid point's temperature (the kit's 25 C); KLU is several times faster than SPARSE on these netlists
.temp ${temp_c}
.options klu${cell_options}
vdd vdd 0 ${vdd}
vss vss 0 ${vss}
${side_sources}
vin in 0 pwl(${pwl})
xdut ${ports} ${cell}
cload out 0 ${load_ff}f
.tran ${tstep_ps}p ${tmax_ps}p
.control
* end the run once the output is past its last trip point
stop when v(out) ${stop_cmp} ${v_stop}
run
meas tran cell_delay trig v(in) val=${v_in} ${in_edge}=1 targ v(out) val=${v_out} ${out_edge}=1
meas tran transition trig v(out) val=${v_slew_from} ${out_edge}=1 targ v(out) val=${v_slew_to} ${out_edge}=1
.endc
.end
