* egcarry timing points: {{cell}} {{arc}}, {{count}} points at input slews {{slews}} ns, corner {{corner}} ({{vdd}} V, {{temp}} C), {{view}} view
* Run with 'ngspice -b' beside the kit's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib {{section}}
.include {{netlist}}
.temp {{temp}}

* SUPPLIES AND SIDE INPUTS
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0
{{side_sources}}

* INPUT EDGE, CELL AND LOAD
* The input is the configuration's driver shape ({{shape}}), rising then its mirror falling.
* Each point below sets its own input slew, load and hold time. VLOAD reads the load's current,
* whose integral the supply's own comes less, at the same time points.
VIN {{pin}} 0 PWL({{first_input}})
XDUT {{ports}} {{cell}}
VLOAD {{output}} load 0
CLOAD load 0 1e-15

* TEMPERATURE ECHO
BTEMPER temper_echo 0 V=temper

.control
set num_threads=1

* One transient a load.
{{points}}
.endc
.end
