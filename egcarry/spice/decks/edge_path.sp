* egcarry {{title}}, corner {{corner}} ({{vdd}} V, {{temp}} C), {{view}} view, one {{edge}} input edge of {{slew}} ns
* egcarry/paths.py fills the fields from {{made_from}}. Run the filled deck with
* 'ngspice -b' beside the kit's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib {{section}}
{{includes}}
.temp {{temp}}

* SUPPLIES
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0

* INPUT
* The driver shape of {{shape}}, one {{edge}} edge at {{source}}.
VIN {{source}} 0 PWL({{input}})

* CELLS
* Ports in netlist order, {{ports}}.
* Side inputs go to VDD or VSS, each off-path cell's output to a node of its own.
{{instances}}

* WIRES AND LOADS
{{elements}}

* TEMPERATURE ECHO
BTEMPER temper_echo 0 V=temper

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}

{{measures}}

* ECHO
meas tran temper_seen find v(temper_echo) at=0
meas tran vdd_seen find v(VDD) at=0
{{echo}}
.endc
.end
