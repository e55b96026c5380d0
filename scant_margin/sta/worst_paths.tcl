# Report a design's worst setup and hold paths
# Environment: LIBERTY (a Tcl list of libraries), NETLIST (the mapped design), TOP (its module), SDC (its
# constraints), DERATE_SDC (a derate SDC, or empty for none), GROUP (the path group), PATHS (paths a check).
# OpenSTA's own warnings are what the caller reads: a run with any warning is refused.
foreach name {LIBERTY NETLIST TOP SDC DERATE_SDC GROUP PATHS} {
  if {![info exists ::env($name)]} {
    puts "scant-margin: $name is not set"
    exit 1
  }
}

# Read the libraries and the design
foreach library $::env(LIBERTY) {
  read_liberty $library
}
report_units
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_sdc $::env(SDC)

# Derate the fresh library
if {$::env(DERATE_SDC) ne ""} {
  read_sdc $::env(DERATE_SDC)
  puts "scant-margin: read derates [file tail $::env(DERATE_SDC)]"
}

# Report the worst paths of each check
foreach {check path_delay} {setup max hold min} {
  puts "scant-margin: $check paths"
  report_checks -path_delay $path_delay -path_group $::env(GROUP) -group_path_count $::env(PATHS) \
    -endpoint_path_count 1 -format full -fields {slew cap input_pins} -digits 4 -no_line_splits
}
puts "scant-margin: done"
