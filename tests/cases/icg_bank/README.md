# A clock-gated flop bank

`icg_bank.v` gates a bank of four DFFHQNx1 with one ICGx1 whose ENA comes from a flop on the ungated
clock; `icg_bank.sdc` times it, `clock_gating.tcl` has OpenSTA report the clock-gating setup and hold
checks on ENA with SE held low, and `map.ys` has Yosys read the library and the design.
`tests/test_icg_bank.py` runs them.

`scant_margin_dv0_vw600.lib` holds DFFHQNx1 and ICGx1 at dv0_vw600. It was written by
`scant_margin/liberty.py` (`library_text`) at commit a4d5060 from the cell results of the release builds
of commits 1d9c224 and db2acc0 (ICGx1, reports/accuracy-history.md) and commit 8051998 (DFFHQNx1), and is
not edited.
