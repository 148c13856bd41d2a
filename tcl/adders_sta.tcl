# Times one adder at one corner and writes its slowest path, stage by stage, as JSON. Set design
# (the top module), width, corner, view, extrapolation (0 or 1), libraries (the corner's per-cell
# .lib files), netlist, spef (empty for none), rise_slew and fall_slew (ns, the input transition
# of every input port), load (pF on every output port), json and sdf (the files to write), then
# source this file. Times in ns and capacitance in pF.

# INPUTS
foreach name {design width corner view extrapolation libraries netlist spef rise_slew fall_slew load json sdf} {
  if {![info exists $name]} {
    error "adders_sta.tcl: '$name' is not set"
  }
}
if {[llength $libraries] == 0} {
  error "adders_sta.tcl: no library given"
}

# An arc matches a stage where its delay lies this close to the stage's arrival step. OpenSTA keeps
# delays in single precision, some 1e-7 ns at a 2 ns arrival, and the states of one cell differ
# by picoseconds.
set match_tolerance 1e-5

# DESIGN
set_cmd_units -time ns -capacitance pF
foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design $design
if {$spef ne ""} {
  read_spef $spef
}
set_input_transition -rise $rise_slew [all_inputs]
set_input_transition -fall $fall_slew [all_inputs]
set_load $load [all_outputs]
set scene [sta::cmd_scene]
set outputs [llength [get_ports [all_outputs]]]

# UNITS
# OpenSTA's objects give seconds and farads whatever set_cmd_units says.
proc ns {seconds} {
  return [expr {$seconds * 1e9}]
}

proc pf {farads} {
  return [expr {$farads * 1e12}]
}

proc edge_name {point} {
  switch -exact -- [$point edge] {
    "^" { return rise }
    "v" { return fall }
    default { error "adders_sta.tcl: edge '[$point edge]' at [get_full_name [$point pin]]" }
  }
}

# SLOWEST PATH
# The end edge and output port of the largest arrival over every output port and both edges, the
# first of equal arrivals kept. Each edge asks for one path an output, and every output must have
# one. OpenSTA frees the path ends of one search at the next, so keep names, never path ends.
proc slowest {} {
  global outputs
  set best {}
  foreach edge {rise fall} {
    set ends [find_timing_paths -unconstrained -path_delay max -${edge}_to [all_outputs] \
                -group_path_count $outputs -endpoint_path_count 1]
    if {[llength $ends] != $outputs} {
      error "adders_sta.tcl: [llength $ends] paths to a $edge at the $outputs outputs, one an output expected"
    }
    foreach end $ends {
      set last [lindex [get_property $end points] end]
      set arrival [$last arrival]
      if {$best eq "" || $arrival > [lindex $best 2]} {
        set best [list $edge [get_full_name [$last pin]] $arrival]
      }
    }
  }
  return $best
}

# The points of the slowest path to one output port and edge.
proc path_points {edge port} {
  set ends [find_timing_paths -unconstrained -path_delay max -${edge}_to [get_ports $port]]
  if {[llength $ends] != 1} {
    error "adders_sta.tcl: [llength $ends] paths to a $edge at $port, one expected"
  }
  return [get_property [lindex $ends 0] points]
}

proc pin_slew {pin edge} {
  return [ns [sta::Vertex_slew [lindex [$pin vertices] 0] $edge max]]
}

# ARRIVAL AND SLEWS AS OPENSTA GIVES THEM
# Keep each instance output's slew from before the disable below. OpenSTA merges a pin's slew over
# every arc into it, from every input and state, disabled states included (design review,
# finding 14).
set as_is [ns [lindex [slowest] 2]]
foreach pin [get_pins -quiet -of_objects [get_cells *] -filter "direction == output"] {
  foreach edge {rise fall} {
    set as_is_slew([get_full_name $pin],$edge) [pin_slew $pin $edge]
  }
}

# EDGES THAT THE TIES DISABLE
# Disable them as constraints too. OpenSTA 3.1.0 leaves an edge that the tied inputs disable out
# of the arrival search but still merges its slew into the output pin's (design review,
# finding 37), as tcl/path.tcl does.
set disabled {}
foreach cell [get_cells *] {
  foreach edge [join [get_timing_edges -of_objects $cell]] {
    if {[$edge is_disabled_constant]} {
      lappend disabled $edge
    }
  }
}
if {[llength $disabled] > 0} {
  set_disable_timing $disabled
}

# JSON TEXT
proc json_string {text} {
  return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $text]\""
}

proc json_number {value} {
  if {![string is double -strict $value] || [string match -nocase "*n*" $value]} {
    error "adders_sta.tcl: '$value' is not a finite number"
  }
  return [format %.9g $value]
}

proc json_list {items} {
  return "\[[join $items {, }]\]"
}

# ARCS OF ONE STAGE
# Every enabled arc from the input pin to the output pin whose edges are the stage's and whose
# delay is the stage's arrival step: a list of {when arc_slew}. The when is OpenSTA's cond in
# Liberty's & for its *, empty for an unconditional arc. The arc's own slew comes from the text of
# report_dcalc on that arc alone, parsed here: its driver waveform slew, the figure that OpenSTA
# keeps on the pin. Its 'Slew' line is the table at the effective capacitance, which on a SPEF net
# differs (3 % on an inverter of the 32-bit Kogge-Stone at typ_nom_25).
proc matching_arcs {from_pin to_pin input_edge edge step} {
  global scene match_tolerance
  set found {}
  foreach graph_edge [join [get_timing_edges -from $from_pin -to $to_pin]] {
    if {[$graph_edge is_disabled_constant] || [$graph_edge is_disabled_constraint]
        || [$graph_edge is_disabled_loop] || [$graph_edge is_disabled_cond_default]} {
      continue
    }
    foreach arc [$graph_edge timing_arcs] {
      if {[$arc from_edge_name] ne $input_edge || [$arc to_edge_name] ne $edge} {
        continue
      }
      set delay [ns [$graph_edge arc_delay $arc $scene max]]
      if {abs($delay - $step) > $match_tolerance} {
        continue
      }
      set text [sta::report_delay_calc_cmd $graph_edge $arc $scene max 9]
      set slews [regexp -all -inline -line {^Driver waveform slew = (\S+)$} $text]
      if {[llength $slews] != 2 || ![string is double -strict [lindex $slews 1]]} {
        error "adders_sta.tcl: report_dcalc from [get_full_name $from_pin] to [get_full_name $to_pin]\
 gives no one 'Driver waveform slew = ' line: $text"
      }
      lappend found [list [string map {* &} [$graph_edge cond]] [lindex $slews 1]]
    }
  }
  return $found
}

# TIES OF ONE INSTANCE
# Input pins at a constant on a net that nothing drives, 1'b0 or 1'b1 in the netlist.
proc ties {instance} {
  set found {}
  foreach pin [get_pins -of_objects $instance -filter "direction == input"] {
    set value [sta::pin_sim_logic_value $pin]
    if {$value ne "0" && $value ne "1"} {
      continue
    }
    set net [$pin net]
    if {[llength [get_pins -quiet -of_objects $net -filter "direction == output"]] == 0
        && [llength [get_ports -quiet -of_objects $net]] == 0} {
      lappend found "[json_string [$pin port_name]]: $value"
    }
  }
  return "\{[join $found {, }]\}"
}

# WALK
# A stage is an instance input point followed by the same instance's output point. Wire steps
# between them are left to the arrivals.
set points [path_points {*}[lrange [slowest] 0 1]]
set first [lindex $points 0]
set last [lindex $points end]
set stages {}
for {set index 0} {$index + 1 < [llength $points]} {incr index} {
  set into [lindex $points $index]
  set out [lindex $points [expr {$index + 1}]]
  set in_pin [$into pin]
  set out_pin [$out pin]
  if {[$in_pin is_top_level_port] || [$out_pin is_top_level_port]
      || [get_property $in_pin direction] ne "input" || [get_property $out_pin direction] ne "output"} {
    continue
  }
  set instance [$in_pin instance]
  if {[get_full_name [$out_pin instance]] ne [get_full_name $instance]} {
    error "adders_sta.tcl: [get_full_name $in_pin] is followed by [get_full_name $out_pin] of another instance"
  }
  set input_edge [edge_name $into]
  set edge [edge_name $out]
  set input_arrival [ns [$into arrival]]
  set arrival [ns [$out arrival]]
  set step [expr {$arrival - $input_arrival}]
  set arcs [matching_arcs $in_pin $out_pin $input_edge $edge $step]
  if {[llength $arcs] == 0} {
    error "adders_sta.tcl: no enabled arc of [get_full_name $instance] from [$in_pin port_name] $input_edge\
 to [$out_pin port_name] $edge has the stage's delay [format %.6f $step] ns"
  }

  # Where several states match, the arc slew is the largest of theirs, as a max analysis takes it.
  set whens {}
  set arc_slew {}
  foreach arc $arcs {
    lappend whens [json_string [lindex $arc 0]]
    if {$arc_slew eq "" || [lindex $arc 1] > $arc_slew} {
      set arc_slew [lindex $arc 1]
    }
  }
  set fields [list \
    "\"instance\": [json_string [get_full_name $instance]]" \
    "\"cell\": [json_string [get_property $instance ref_name]]" \
    "\"input\": [json_string [$in_pin port_name]]" \
    "\"output\": [json_string [$out_pin port_name]]" \
    "\"input_net\": [json_string [get_full_name [$in_pin net]]]" \
    "\"output_net\": [json_string [get_full_name [$out_pin net]]]" \
    "\"input_edge\": [json_string $input_edge]" \
    "\"edge\": [json_string $edge]" \
    "\"input_arrival\": [json_number $input_arrival]" \
    "\"arrival\": [json_number $arrival]" \
    "\"delay\": [json_number $step]" \
    "\"input_slew\": [json_number [pin_slew $in_pin $input_edge]]" \
    "\"slew\": [json_number [pin_slew $out_pin $edge]]" \
    "\"arc_slew\": [json_number $arc_slew]" \
    "\"as_is_slew\": [json_number $as_is_slew([get_full_name $out_pin],$edge)]" \
    "\"load\": [json_number [pf [[$out_pin net] capacitance $scene max]]]" \
    "\"when\": [json_list $whens]" \
    "\"ties\": [ties $instance]"]
  lappend stages "    \{[join $fields {, }]\}"
}

# JSON
# Taken before the SDF is read back, which frees the path's points.
set head [list \
  "\"design\": [json_string $design]" \
  "\"width\": [json_number $width]" \
  "\"corner\": [json_string $corner]" \
  "\"view\": [json_string $view]" \
  "\"extrapolation\": [expr {$extrapolation ? "true" : "false"}]" \
  "\"input_transition\": \{\"rise\": [json_number $rise_slew], \"fall\": [json_number $fall_slew]\}" \
  "\"output_load\": [json_number $load]" \
  "\"spef\": [expr {$spef eq "" ? "null" : [json_string $spef]}]" \
  "\"startpoint\": [json_string [get_full_name [$first pin]]]" \
  "\"start_edge\": [json_string [edge_name $first]]" \
  "\"endpoint\": [json_string [get_full_name [$last pin]]]" \
  "\"end_edge\": [json_string [edge_name $last]]" \
  "\"arrival\": [json_number [ns [$last arrival]]]" \
  "\"as_is\": [json_number $as_is]" \
  "\"disabled\": [llength $disabled]" \
  "\"stages\": \[\n[join $stages ",\n"]\n  \]" \
  "\"sdf\": [json_string $sdf]"]

# SDF
# Written, then read back onto the same design, where any warning fails the corner.
write_sdf $sdf
read_sdf $sdf
puts "adders_sta read back $sdf"

# WRITING
set file [open $json w]
puts $file "\{\n  [join $head ",\n  "]\n\}"
close $file
puts "adders_sta wrote $json"
