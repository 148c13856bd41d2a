# Times the tied sg13g2_a21oi_1 of nor2.v from b to y and prints the arrival of each output edge.
# Set library (the .lib of sg13g2_a21oi_1), netlist (nor2.v), slew (ns) and load (pF), then source
# this file.

# INPUTS
foreach name {library netlist slew load} {
  if {![info exists $name]} {
    error "nor2.tcl: '$name' is not set"
  }
}

# DESIGN
set_cmd_units -time ns -capacitance pF
read_liberty $library
read_verilog $netlist
link_design nor2
set_input_transition $slew [get_ports {a b}]
set_load $load [get_ports y]

# ARRIVALS
# One line an output edge, 'nor2 arrival EDGE ARRIVAL', in ns.
foreach edge {rise fall} {
  set ends [find_timing_paths -unconstrained -from [get_ports b] -${edge}_to [get_ports y]]
  if {[llength $ends] != 1} {
    error "nor2.tcl: [llength $ends] paths from b to a $edge at y, one expected"
  }
  set last [lindex [get_property [lindex $ends 0] points] end]
  puts "nor2 arrival $edge [get_property $last arrival]"
}
