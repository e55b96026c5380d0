* combinational arc INVx1_ASAP7_75t_R A->Y: input rise, slew 20 ps, load 2.88 fF, corner dv25_vw600
* The input follows the library's normalized_driver_waveform between Vss and Vdd of the grid point;
* every trip point is Vss + pct * (Vdd - Vss).
.include "MODELS"
.include "NETLIST"
* the grid point's temperature (the kit's 25 C); KLU is several times faster than SPARSE on these netlists
.temp 25
.options klu
vdd vdd 0 0.65
vss vss 0 0.05

vin in 0 pwl(0p 0.05 10p 0.05 11.5p 0.068 12.5p 0.11 13.375p 0.145246 14.375p 0.182763 15.375p 0.217624 16.375p 0.250108 17.375p 0.28046 18.5p 0.312334 20.75p 0.369922 22p 0.398918 23.25p 0.426118 26p 0.48073 29p 0.533933 32.5p 0.59 34.875p 0.62539 36.625p 0.65)
xdut vss vdd in out INVx1_ASAP7_75t_R
cload out 0 2.88f
.tran 1p 5036.62p
.control
* end the run once the output is past its last trip point
stop when v(out) < 0.08
run
meas tran cell_delay trig v(in) val=0.35 rise=1 targ v(out) val=0.35 fall=1
meas tran transition trig v(out) val=0.59 fall=1 targ v(out) val=0.11 fall=1
.endc
.end
