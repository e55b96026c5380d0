* leakage ${cell} in state ${state}, corner ${corner}
* Static power drawn from every source (supplies and input drivers): -sum(V * I), averaged over
* ${t_settle_ps}-${t_end_ps} ps. A transient from .ic rather than .op, because ngspice's operating point
* does not hold a latch's stored value (it settles on one value whatever the .nodeset).
.include "${models}"
.include "${netlist}"
* the grid point's temperature (the kit's 25 C); KLU is several times faster than SPARSE on these netlists
.temp ${temp_c}
* gmin to ground would add its own leakage once Vss is raised (27 pA of 73 pA in DFFHQNx1 at dv50_vw500)
.options klu gmin=1e-15
vdd vdd 0 ${vdd}
vss vss 0 ${vss}
${side_sources}
xdut ${ports} ${cell}
${storage}
.tran ${tstep_ps}p ${t_run_ps}p
.control
run
let static_power = ${power_sum}
meas tran leakage_power avg static_power from=${t_settle_ps}p to=${t_end_ps}p
* the same power from the currents that reach the other sources, (Vdd - V) * I: equal to the above
* but for the current that ngspice leaves unaccounted (its per-node abstol)
let power_reaching = ${power_reaching}
meas tran leakage_power_reaching avg power_reaching from=${t_settle_ps}p to=${t_end_ps}p
meas tran v_out find v(${out_node}) at=${t_end_ps}p
.endc
.end
