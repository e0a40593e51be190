# parameters
foreach name {MINCAP_LIBERTY MINCAP_VERILOG MINCAP_TOP MINCAP_LOAD} {
  if {![info exists env($name)]} {
    puts "Error: $name is not set"
    exit 1
  }
}

# design
read_liberty $env(MINCAP_LIBERTY)
read_verilog $env(MINCAP_VERILOG)
link_design $env(MINCAP_TOP)

# load on the output net
# Give it in the Liberty's capacitance unit, since OpenSTA takes its units from the first library read.
set_load $env(MINCAP_LOAD) [get_nets Z]

# limit check
puts "### report_check_types -min_capacitance -verbose"
report_check_types -min_capacitance -verbose -digits 9
puts "### end"
