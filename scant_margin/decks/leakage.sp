* leakage ${cell} in state ${state}, corner ${corner}
* Static power drawn from every source (supplies and input drivers): -sum(V * I) at the operating point.
.include "${models}"
.include "${netlist}"
* the grid point's temperature (the kit's 25 C); KLU is several times faster than SPARSE on these netlists
.temp ${temp_c}
.options klu
vdd vdd 0 ${vdd}
vss vss 0 ${vss}
${side_sources}
xdut ${ports} ${cell}
.control
op
let leakage_power = ${power_sum}
print leakage_power
.endc
.end
