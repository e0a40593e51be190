# parameters that must hold a value
proc require {names} {
  foreach name $names {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
      puts "Error: $name is not set"
      exit 1
    }
  }
}

# parameters that must be set and may be empty
proc require_set {names} {
  foreach name $names {
    if {![info exists ::env($name)]} {
      puts "Error: $name is not set"
      exit 1
    }
  }
}

# one entry a line, with empty lines left out
proc entries {text} {
  set found {}
  foreach line [split $text "\n"] {
    if {[string trim $line] ne ""} {
      lappend found $line
    }
  }
  return $found
}

# design
# Give one Liberty a line, since paths may hold spaces.
proc read_design {liberties verilog top} {
  foreach liberty [entries $liberties] {
    read_liberty $liberty
  }
  read_verilog $verilog
  link_design $top
}
