source [file join [file dirname [info script]] common.tcl]

# parameters
require {ANNOTATION_LIBERTIES ANNOTATION_VERILOG ANNOTATION_TOP ANNOTATION_SPEF ANNOTATION_NET}

# design
read_design $env(ANNOTATION_LIBERTIES) $env(ANNOTATION_VERILOG) $env(ANNOTATION_TOP)

# parasitics
read_spef $env(ANNOTATION_SPEF)

# annotation counts
puts "### report_parasitic_annotation"
report_parasitic_annotation
puts "### report_parasitic_annotation -report_unannotated"
report_parasitic_annotation -report_unannotated

# pins on the annotated net
# A missing net makes get_nets warn and print no pins.
puts "### pins of net $env(ANNOTATION_NET)"
set net [get_nets $env(ANNOTATION_NET)]
foreach pin [get_pins -of_objects $net] {
  puts "pin [get_full_name $pin] [get_property $pin direction]"
}
foreach port [get_ports -of_objects $net] {
  puts "port [get_full_name $port] [get_property $port direction]"
}

# load on the annotated net
puts "### report_net $env(ANNOTATION_NET)"
report_net -digits 6 $env(ANNOTATION_NET)

# least load against min_capacitance
# The report stays empty when no pin has a min_capacitance.
puts "### report_check_types -min_capacitance"
report_check_types -min_capacitance -digits 6 -verbose
