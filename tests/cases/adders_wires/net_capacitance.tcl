# Reads a netlist and its SPEF and prints every net's capacitance as OpenSTA annotates it. Set
# design (the Verilog module), libraries (a list of .lib files), netlist and spef, then source this
# file.

# INPUTS
foreach name {design libraries netlist spef} {
  if {![info exists $name]} {
    error "net_capacitance.tcl: '$name' is not set"
  }
}
if {[llength $libraries] == 0} {
  error "net_capacitance.tcl: no library given"
}

# DESIGN
foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design $design
read_spef $spef

# ANNOTATION
report_parasitic_annotation -report_unannotated

# CAPACITANCE
# One line a net, 'net NAME wire WIRE pin PIN total TOTAL', the largest of each in F.
set scene [sta::cmd_scene]
foreach net [get_nets *] {
  puts "net [get_full_name $net] wire [$net wire_capacitance $scene max]\
pin [$net pin_capacitance $scene max] total [$net capacitance $scene max]"
}
