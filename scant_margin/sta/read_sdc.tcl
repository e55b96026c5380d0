# Read a derate SDC over its fresh library
# Environment: LIBERTY (the fresh library), SDC (the derate SDC), WORK (a folder for the empty top).
# OpenSTA's own warnings are what the caller reads: an SDC it reads with any warning is refused.
foreach name {LIBERTY SDC WORK} {
  if {![info exists ::env($name)]} {
    puts "scant-margin: $name is not set"
    exit 1
  }
}
read_liberty $::env(LIBERTY)

# Link an empty top: the SDC names library cells only
set top [file join $::env(WORK) derate_read_top.v]
set file [open $top w]
puts $file "module derate_read_top ();\nendmodule"
close $file
read_verilog $top
link_design derate_read_top
read_sdc $::env(SDC)
puts "scant-margin: read [file tail $::env(SDC)]"
