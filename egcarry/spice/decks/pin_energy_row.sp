* egcarry pin energy points: {{cell}} {{arc}}, {{count}} points at input slews {{slews}} ns, corner {{corner}} ({{vdd}} V, {{temp}} C), {{view}} view
* Run with 'ngspice -b' beside the kit's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib {{section}}
.include {{netlist}}
.temp {{temp}}

* SUPPLIES AND SIDE INPUTS
* The side inputs hold the output still while {{pin}} toggles.
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0
{{side_sources}}

* INPUT EDGE, CELL AND LOAD
* The input is the configuration's driver shape ({{shape}}), rising then its mirror falling.
* Each point below sets its own input slew and hold time.
VIN {{pin}} 0 PWL({{first_input}})
XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 {{load}}

* TEMPERATURE ECHO
BTEMPER temper_echo 0 V=temper

.control
set num_threads=1

* One transient a slew.
{{points}}
.endc
.end
