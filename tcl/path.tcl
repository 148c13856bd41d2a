# Times a path from port in to port out on per-cell libraries and prints each path pin's edge,
# arrival and slew. Set design (the Verilog module), libraries (a list of .lib files), netlist,
# rise_slew and fall_slew (ns, the input transition of each edge at in) and load (pF at out), then
# source this file.

# INPUTS
foreach name {design libraries netlist rise_slew fall_slew load} {
  if {![info exists $name]} {
    error "path.tcl: '$name' is not set"
  }
}
if {[llength $libraries] == 0} {
  error "path.tcl: no library given"
}

# DESIGN
set_cmd_units -time ns -capacitance pF
foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design $design
set_input_transition -rise $rise_slew [get_ports in]
set_input_transition -fall $fall_slew [get_ports in]
set_load $load [get_ports out]

# THE PATH OF ONE INPUT EDGE
proc path_end {input_edge} {
  set ends [find_timing_paths -unconstrained -${input_edge}_from [get_ports in] -to [get_ports out]]
  if {[llength $ends] != 1} {
    error "path.tcl: [llength $ends] paths from a $input_edge at in to out, one expected"
  }
  return [lindex $ends 0]
}

puts "path units ns"

# ARRIVAL AS OPENSTA GIVES IT
# One line an input edge, 'path as_is INPUT_EDGE ARRIVAL', the arrival at out before the edges
# below are disabled.
foreach input_edge {rise fall} {
  set last [lindex [get_property [path_end $input_edge] points] end]
  puts "path as_is $input_edge [get_property $last arrival]"
}

# EDGES THAT THE TIES DISABLE
# Disable them as constraints too. OpenSTA 3.1.0 leaves an edge that the tied inputs disable out
# of the arrival search but still merges its slew into the output pin's, so a tied xor2 takes the
# slew of its other state (design review, findings 14 and 37).
set disabled {}
foreach cell [get_cells *] {
  foreach edge [join [get_timing_edges -of_objects $cell]] {
    if {[$edge is_disabled_constant]} {
      lappend disabled $edge
    }
  }
}
puts "path disabled [llength $disabled]"
if {[llength $disabled] > 0} {
  set_disable_timing $disabled
}

# PATHS
# One line a path pin, 'path point INPUT_EDGE PIN EDGE ARRIVAL SLEW', times in ns. A pin's slew is
# that of its edge on this path, since in is the path's only start.
foreach input_edge {rise fall} {
  puts "path begin $input_edge"
  foreach point [get_property [path_end $input_edge] points] {
    set pin [get_property $point pin]
    switch -exact -- [$point edge] {
      "^" { set edge rise }
      "v" { set edge fall }
      default { error "path.tcl: edge '[$point edge]' at [get_full_name $pin]" }
    }
    puts "path point $input_edge [get_full_name $pin] $edge [get_property $point arrival]\
 [get_property $pin slew_max_$edge]"
  }
  puts "path end $input_edge"
}
