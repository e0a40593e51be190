# parameters
foreach name {DCALC_LIBERTY DCALC_VERILOG DCALC_TOP DCALC_PINS DCALC_SLEW DCALC_LOAD DCALC_ANALYSES} {
  if {![info exists env($name)]} {
    puts "Error: $name is not set"
    exit 1
  }
}

# design
read_liberty $env(DCALC_LIBERTY)
read_verilog $env(DCALC_VERILOG)
link_design $env(DCALC_TOP)

# drive and load
# Give both numbers in the Liberty's own units, since OpenSTA takes its units from the first library read.
set_input_transition $env(DCALC_SLEW) [all_inputs]
set_load $env(DCALC_LOAD) [get_ports Z]

# one report a pin and analysis
# Print nine decimals, since six decimals of a picofarad round the load by up to 0.5 aF.
foreach pin $env(DCALC_PINS) {
  foreach analysis $env(DCALC_ANALYSES) {
    puts "### report_dcalc -from u1/$pin -to u1/Z -$analysis"
    report_dcalc -from [get_pins u1/$pin] -to [get_pins u1/Z] -$analysis -digits 9
  }
}
