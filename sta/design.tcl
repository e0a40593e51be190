source [file join [file dirname [info script]] common.tcl]

# parameters
require {DESIGN_LIBERTIES DESIGN_VERILOG DESIGN_TOP DESIGN_SPEF DESIGN_CALCULATOR DESIGN_HELD DESIGN_INPUT
         DESIGN_SLEW DESIGN_OUTPUT DESIGN_RECEIVER}

# design
read_design $env(DESIGN_LIBERTIES) $env(DESIGN_VERILOG) $env(DESIGN_TOP)
read_spef $env(DESIGN_SPEF)
set_delay_calculator $env(DESIGN_CALCULATOR)

# every driver as the netlist holds it, the parked ones disabled
foreach line [entries $env(DESIGN_HELD)] {
  lassign $line port level
  set_case_analysis $level [get_ports $port]
}
set input $env(DESIGN_INPUT)
set_input_transition $env(DESIGN_SLEW) [get_ports $input]

# the receiver's arc and the path to each edge of the output
set receiver $env(DESIGN_RECEIVER)
set output $env(DESIGN_OUTPUT)
puts "### report_dcalc -from $receiver/A -to $receiver/X -max"
report_dcalc -from [get_pins $receiver/A] -to [get_pins $receiver/X] -max -digits 6
foreach edge {rise fall} {
  puts "### report_checks -from $input -${edge}_to $output -max"
  report_checks -unconstrained -from [get_ports $input] -${edge}_to [get_ports $output] -path_delay max \
    -fields {slew input_pins} -digits 6
}
puts "### end"
