* egcarry path {{path}}: {{stages}} stages from in to out, corner {{corner}} ({{vdd}} V, {{temp}} C), {{view}} view, input slews {{rise_slew}} ns rise and {{fall_slew}} ns fall, {{load_ff}} fF at out
* egcarry/paths.py fills the fields from tests/cases/paths/{{path}}.toml. Run the filled deck with
* 'ngspice -b' beside the kit's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib {{section}}
{{includes}}
.temp {{temp}}

* SUPPLIES
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0

* INPUT
* The driver shape of {{shape}}, rising at the start of the first half and falling at the
* start of the second.
VIN in 0 PWL({{input}})

* STAGES AND RECEIVERS
* Ports in netlist order, {{ports}}.
* Ties go to VDD or VSS, and each receiver's output to a node of its own.
{{instances}}
COUT out 0 {{load}}

* TEMPERATURE ECHO
BTEMPER temper_echo 0 V=temper

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}

{{measures}}

* ECHO
meas tran temper_seen find v(temper_echo) at=0
meas tran vdd_seen find v(VDD) at=0
let load_seen = @cout[capacitance]
{{echo}}
.endc
.end
