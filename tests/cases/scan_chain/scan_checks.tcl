# Scan chain setup and hold checks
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
read_verilog [file join $design_dir scan_chain.v]
link_design scan_chain
read_sdc [file join $design_dir scan_chain.sdc]

# Drop the checked flop's D and SI groups without when
# OpenSTA otherwise times each check by the group without when as well, which is the worse of the states.
set dropped 0
foreach pin {D SI} {
  foreach edge [get_timing_edges -from chain_1/CLK -to chain_1/$pin] {
    if {[$edge cond] eq ""} {
      set_disable_timing $edge
      incr dropped
    }
  }
}
puts "Dropped $dropped check groups without when"

# Hold SE low for functional mode
# SI follows chain_0 and is not constant, so OpenSTA keeps both D groups of SE low and takes the worse.
set_case_analysis 0 [get_ports scan_enable]

# Report the setup check at D
puts "Functional mode setup at D"
report_checks -to chain_1/D -path_delay max -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3

# Report the hold check at D
puts "Functional mode hold at D"
report_checks -to chain_1/D -path_delay min -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3

# Confirm that SE low leaves no check at SI
puts "Functional mode setup at SI"
report_checks -to chain_1/SI -path_delay max -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3

# Hold SE high for shift mode
# D is not constant, so OpenSTA keeps both SI groups of SE high and takes the worse.
set_case_analysis 1 [get_ports scan_enable]

# Report the setup check at SI
puts "Shift mode setup at SI"
report_checks -to chain_1/SI -path_delay max -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3

# Report the hold check at SI
puts "Shift mode hold at SI"
report_checks -to chain_1/SI -path_delay min -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3

# Confirm that SE high leaves no check at D
puts "Shift mode setup at D"
report_checks -to chain_1/D -path_delay max -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3
