source [file join [file dirname [info script]] common.tcl]

# parameters
require {FINDINGS_LIBERTIES FINDINGS_VERILOG FINDINGS_TOP FINDINGS_SPEF FINDINGS_CALCULATOR FINDINGS_OUTPUT
         FINDINGS_RECEIVER FINDINGS_ANALYSES}
require_set {FINDINGS_HELD FINDINGS_INPUT FINDINGS_SLEW FINDINGS_DISABLED}

# design
read_design $env(FINDINGS_LIBERTIES) $env(FINDINGS_VERILOG) $env(FINDINGS_TOP)
read_spef $env(FINDINGS_SPEF)
set_delay_calculator $env(FINDINGS_CALCULATOR)

# held levels, then the arcs taken out
foreach line [entries $env(FINDINGS_HELD)] {
  lassign $line port level
  set_case_analysis $level [get_ports $port]
}
foreach line [entries $env(FINDINGS_DISABLED)] {
  lassign $line instance from to
  set_disable_timing -from $from -to $to [get_cells $instance]
}

# the active input, where the view has one
set input $env(FINDINGS_INPUT)
if {$input ne ""} {
  set_input_transition $env(FINDINGS_SLEW) [get_ports $input]
}

# the receiver's arc and the path to each edge of the output, under each analysis
set receiver $env(FINDINGS_RECEIVER)
set output $env(FINDINGS_OUTPUT)
foreach analysis $env(FINDINGS_ANALYSES) {
  puts "### report_dcalc -from $receiver/A -to $receiver/X -$analysis"
  report_dcalc -from [get_pins $receiver/A] -to [get_pins $receiver/X] -$analysis -digits 6
  if {$input eq ""} {
    continue
  }
  foreach edge {rise fall} {
    puts "### report_checks -from $input -${edge}_to $output -$analysis"
    report_checks -unconstrained -from [get_ports $input] -${edge}_to [get_ports $output] -path_delay $analysis \
      -fields {slew input_pins} -digits 6
  }
}
puts "### end"
