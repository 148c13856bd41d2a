# Times the six-stage chain on one corner's libraries and prints each path pin's edge, arrival and slew.
# Set libraries (a list of .lib files), netlist (chain.v), slew (ns) and load (pF), then source this file.

# INPUTS
foreach name {libraries netlist slew load} {
  if {![info exists $name]} {
    error "chain.tcl: '$name' is not set"
  }
}
if {[llength $libraries] == 0} {
  error "chain.tcl: no library given"
}

# DESIGN
set_cmd_units -time ns -capacitance pF
foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design chain
set_input_transition $slew [get_ports in]
set_load $load [get_ports out]

# PATHS
# One line a path pin, 'chain point INPUT_EDGE PIN EDGE ARRIVAL SLEW', times in ns. A pin's slew is
# that of its edge on this path, since in is the chain's only start.
puts "chain units ns"
foreach input_edge {rise fall} {
  set ends [find_timing_paths -unconstrained -${input_edge}_from [get_ports in] -to [get_ports out]]
  if {[llength $ends] != 1} {
    error "chain.tcl: [llength $ends] paths from a $input_edge at in to out, one expected"
  }
  puts "chain path $input_edge"
  foreach point [get_property [lindex $ends 0] points] {
    set pin [get_property $point pin]
    switch -exact -- [$point edge] {
      "^" { set edge rise }
      "v" { set edge fall }
      default { error "chain.tcl: edge '[$point edge]' at [get_full_name $pin]" }
    }
    puts "chain point $input_edge [get_full_name $pin] $edge [get_property $point arrival]\
 [get_property $pin slew_max_$edge]"
  }
  puts "chain end $input_edge"
}
