* egcarry pin capacitance: {{cell}} pin {{pin}} ({{arc}}), input slew {{slew}} ns, load {{load}} pF, corner {{corner}} ({{vdd}} V, {{temp}} C), {{view}} view
* Run with 'ngspice -b' beside the kit's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib {{section}}
.include {{netlist}}
.temp {{temp}}

* SUPPLIES AND SIDE INPUTS
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0
{{side_sources}}

* INPUT EDGE, CELL AND LOAD
* The configuration's driver shape ({{shape}}), rising then its mirror falling.
VIN {{pin}} 0 PWL({{input}})
XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 {{load_farad}}

* TEMPERATURE ECHO
BTEMPER temper_echo 0 V=temper

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}

* Charge delivered into the pin over each input edge.
meas tran charge_rise integ i(VIN) from={{rise_from}} to={{rise_to}}
meas tran charge_fall integ i(VIN) from={{fall_from}} to={{fall_to}}
let capacitance_rise = -charge_rise / {{vdd}}
let capacitance_fall = charge_fall / {{vdd}}

meas tran temper_seen find v(temper_echo) at=0
meas tran vdd_seen find v(VDD) at=0
echo "egc rise=$&capacitance_rise fall=$&capacitance_fall temper=$&temper_seen vdd=$&vdd_seen"
.endc
.end
