* pin capacitance ${cell} ${pin}: charge over swing, input slew ${slew_ps} ps, corner ${corner}
* The pin is driven up and back down between Vss and Vdd by the library's driver waveform; the
* charge that its source delivers on each edge, over the swing Vdd - Vss, is its capacitance.
.include "${models}"
.include "${netlist}"
* the grid point's temperature (the kit's 25 C); KLU is several times faster than SPARSE on these netlists
.temp ${temp_c}
* ${op_note}
.options klu ${op_options}
vdd vdd 0 ${vdd}
vss vss 0 ${vss}
${side_sources}
vin in 0 pwl(${pwl})
xdut ${ports} ${cell}
${loads}
.tran ${tstep_ps}p ${tmax_ps}p
.control
run
meas tran q_rise integ i(vin) from=${t_rise_from}p to=${t_rise_to}p
meas tran q_fall integ i(vin) from=${t_fall_from}p to=${t_fall_to}p
.endc
.end
