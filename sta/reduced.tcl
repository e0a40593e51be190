source [file join [file dirname [info script]] common.tcl]

# parameters
require {REDUCED_LIBERTIES REDUCED_VERILOG REDUCED_TOP}
require_set {REDUCED_SPEF REDUCED_PI REDUCED_ELMORE REDUCED_HELD REDUCED_ARCS}

# design
read_design $env(REDUCED_LIBERTIES) $env(REDUCED_VERILOG) $env(REDUCED_TOP)

# parasitics
# OpenSTA 3.1.0 keeps set_pi_model and set_elmore in its own namespace, in the first library's units.
if {$env(REDUCED_SPEF) ne ""} {
  read_spef $env(REDUCED_SPEF)
}
foreach line [entries $env(REDUCED_PI)] {
  lassign $line pin c2 rpi c1
  sta::set_pi_model $pin $c2 $rpi $c1
}
foreach line [entries $env(REDUCED_ELMORE)] {
  lassign $line driver load delay
  sta::set_elmore $driver $load $delay
}

# what OpenSTA holds for each driver, in SI units
# find_pi_elmore gives nothing, and find_elmore zero, where no model is held.
foreach line [entries $env(REDUCED_HELD)] {
  set driver [lindex $line 0]
  puts "### parasitics of $driver"
  foreach edge {rise fall} {
    foreach analysis {max min} {
      puts "pi $edge $analysis [sta::find_pi_elmore [get_pins $driver] $edge $analysis]"
      foreach load [lrange $line 1 end] {
        puts "elmore $load $edge $analysis [sta::find_elmore [get_pins $driver] [get_pins $load] $edge $analysis]"
      }
    }
  }
}

# one report an arc
foreach line [entries $env(REDUCED_ARCS)] {
  lassign $line from to
  puts "### report_dcalc -from $from -to $to -max"
  report_dcalc -from [get_pins $from] -to [get_pins $to] -max -digits 6
}
