* pin capacitance DFFHQNx1_ASAP7_75t_R CLK: charge over swing, input slew 40 ps, corner dv25_vw600
* The pin is driven up and back down between Vss and Vdd by the library's driver waveform; the
* charge that its source delivers on each edge, over the swing Vdd - Vss, is its capacitance.
.include "MODELS"
.include "NETLIST"
* the grid point's temperature (the kit's 25 C); KLU is several times faster than SPARSE on these netlists
.temp 25
* rshunt 1e11 lets the operating point of a latch converge (10 pA at 1 V a node)
.options klu rshunt=1e11
vdd vdd 0 0.65
vss vss 0 0.05
vside_d side_d 0 0.05
vin in 0 pwl(0p 0.05 10p 0.05 13p 0.068 15p 0.11 16.75p 0.145246 18.75p 0.182763 20.75p 0.217624 22.75p 0.250108 24.75p 0.28046 27p 0.312334 31.5p 0.369922 34p 0.398918 36.5p 0.426118 42p 0.48073 48p 0.533933 55p 0.59 59.75p 0.62539 63.25p 0.65 453p 0.65 456p 0.632 458p 0.59 459.75p 0.554754 461.75p 0.517237 463.75p 0.482376 465.75p 0.449892 467.75p 0.41954 470p 0.387666 474.5p 0.330078 477p 0.301082 479.5p 0.273882 485p 0.21927 491p 0.166067 498p 0.11 502.75p 0.0746102 506.25p 0.05 906p 0.05)
xdut vss vdd in side_d out_qn DFFHQNx1_ASAP7_75t_R
cload_qn out_qn 0 1.44f
.tran 1p 906p
.control
run
meas tran q_rise integ i(vin) from=9p to=452p
meas tran q_fall integ i(vin) from=452p to=905p
.endc
.end
