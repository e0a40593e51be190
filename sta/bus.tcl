source [file join [file dirname [info script]] common.tcl]

# parameters
require {BUS_LIBERTIES BUS_VERILOG BUS_TOP BUS_SPEF BUS_DRIVER BUS_ENABLE BUS_ENABLE_PORT BUS_ENABLING BUS_INPUT
         BUS_INPUT_EDGE BUS_SLEWS BUS_CALCULATOR}
# write_path_spice runs only where a folder for its decks is given
set spice ""
if {[info exists env(BUS_SPICE)]} {
  set spice $env(BUS_SPICE)
}

# design
read_design $env(BUS_LIBERTIES) $env(BUS_VERILOG) $env(BUS_TOP)
read_spef $env(BUS_SPEF)

# active driver
# Remove the enable's arcs, since under min analysis its disable arc sets the slew at Z to 0.
set driver $env(BUS_DRIVER)
set_case_analysis $env(BUS_ENABLING) [get_ports $env(BUS_ENABLE_PORT)]
set_disable_timing -from $env(BUS_ENABLE) -to Z [get_cells $driver]

# one report a slew
set calculator $env(BUS_CALCULATOR)
set_delay_calculator $calculator
set from "-$env(BUS_INPUT_EDGE)_from"
foreach slew $env(BUS_SLEWS) {
  set_input_transition $slew [get_ports $env(BUS_INPUT)]
  puts "### calculator $calculator slew $slew"
  puts "### report_dcalc driver"
  report_dcalc -from [get_pins $driver/A] -to [get_pins $driver/Z] -max -digits 6
  puts "### report_dcalc receiver"
  report_dcalc -from [get_pins r/A] -to [get_pins r/X] -max -digits 6
  puts "### report_checks"
  report_checks -unconstrained $from [get_ports $env(BUS_INPUT)] -to [get_ports X] -path_delay max \
    -fields {slew input_pins} -digits 6
  if {$spice ne ""} {
    set deck [file join $spice "path_$slew.sp"]
    puts "### write_path_spice $deck"
    write_path_spice -path_args [list -unconstrained $from $env(BUS_INPUT) -to X -path_delay max] \
      -spice_file $deck -lib_subckt_file $env(BUS_STUBS) -model_file $env(BUS_MODELS) \
      -power VPWR -ground VGND -simulator ngspice
  }
}
puts "### end"
