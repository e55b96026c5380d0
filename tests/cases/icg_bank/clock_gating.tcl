# Clock gating checks of the bank
# LIBERTY_FILE names the library; DESIGN_DIR defaults to this script's folder.
set liberty_file $::env(LIBERTY_FILE)
if {[info exists ::env(DESIGN_DIR)]} {
  set design_dir $::env(DESIGN_DIR)
} else {
  set design_dir [file dirname [file normalize [info script]]]
}

# Read the library
puts "Reading library $liberty_file"
read_liberty $liberty_file
puts "Library read"

# Read and link the design
read_verilog [file join $design_dir icg_bank.v]
link_design icg_bank
read_sdc [file join $design_dir icg_bank.sdc]

# Hold SE low for functional mode
# OpenSTA takes the worst of the ENA groups that SE low leaves: the "!SE" groups and those without
# when, which equal them.
set_case_analysis 0 [get_ports scan_enable]

# Report the setup check at ENA
puts "Clock gating setup"
report_checks -to clock_gate/ENA -path_delay max -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3

# Report the hold check at ENA
puts "Clock gating hold"
report_checks -to clock_gate/ENA -path_delay min -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3
