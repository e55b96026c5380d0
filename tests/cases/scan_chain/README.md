# A scan chain

`scan_chain.v` chains three SDFHx1 through SI with SE common from `scan_enable`, and the D of the middle
flop `chain_1` comes through an INVx1. `scan_chain.sdc` times it. `scan_checks.tcl` has OpenSTA report the
setup and hold checks on `chain_1` at D with SE held low and at SI with SE held high, and `map.ys` has Yosys
read the library and the design. `tests/test_scan_chain.py` runs them.

`scant_margin_dv0_vw600.lib` holds INVx1, DFFHQNx1 and SDFHx1 at dv0_vw600. It was written by
`scant_margin/liberty.py` (`library_text`) at commit 85e8dc0 from the cell results of SDFHx1 built at
dv0_vw600 alone with that commit, on the shipped constraint index (reports/runs.md), and of INVx1 and
DFFHQNx1 from the release build of commit 8051998, and is not edited.
