# The CI correlation design

`design_ci.v` is built from the CI sample's cells alone. Seven launch registers drive seven capture
registers through chains of kept NAND2xp5 and INVx1 cells, 2, 3, 4, 6, 8, 10 and 12 stages deep, each
NAND2's side input held high. An eighth register reaches its capture register through one kept INVx1,
and that path sets the worst hold. Two more registers take small functions of the launch registers,
which `abc` maps. The registers are written as `always @(posedge clk)` blocks, so Yosys maps them to
DFFHQNx1, and a chain begins at a launch register's QN and ends at a capture register's D.

Every stage drives two inputs, so that its load lies within the derates' stated range of 0.72 to
5.76 fF: each node of a chain after the first, and both nodes of the hold path, also drive a kept INVx1
whose output is left open, and each launch register's QN drives its chain and one input of the logic
that `abc` maps. The cells that `abc` places drive one input each and stay below 0.72 fF.

`design_ci.sdc` clocks the design at 1000 ps and puts its ten register-to-register paths in the path
group `reg2reg`, which `scant_margin/sta/worst_paths.tcl` reports. `scant_margin/correlate.py` maps the
design with `scant_margin/yosys/map_design.ys` and times it, and `tests/test_correlate.py` runs them on
the committed Liberty samples.
