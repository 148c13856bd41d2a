* egcarry leakage: {{cell}}, {{arc}}, corner {{corner}} ({{vdd}} V, {{temp}} C), {{view}} view
* Run with 'ngspice -b' beside the kit's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib {{section}}
.include {{netlist}}
.temp {{temp}}

* SUPPLIES AND INPUTS
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0
{{input_sources}}

* CELL, UNLOADED
XDUT {{ports}} {{cell}}

* TEMPERATURE ECHO
BTEMPER temper_echo 0 V=temper

.control
set num_threads=1

* One operating point a state. Power is drawn from VDD and from the inputs held high, supply from
* VDD alone, which switching energy leaves out over its window.
{{states}}
.endc
.end
