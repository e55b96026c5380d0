* A cell that calls a parasitic subcircuit; its pmos line is continued on a '+' line.
.subckt PARAx1 a b
r1 a b 10
.ends PARAx1

.subckt CELLx1 VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Yp A VDD VDD pmos_rvt L=2e-08
+ W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
xpara Yp Y PARAx1
.ends CELLx1
