* The last .subckt is never closed.
.subckt PARAx1 a b
r1 a b 10
.ends PARAx1
.subckt CELLx1 VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
