* egcarry pin capacitance: sg13g2_inv_1 driving {{cell}} pin {{pin}} ({{arc}}), {{pin}} loaded {{load}} pF at {{output}}, input slew {{slew_rise}}/{{slew_fall}} ns (rise/fall), corner {{corner}} ({{vdd}} V, {{temp}} C), {{view}} view
* Run with 'ngspice -b' beside the kit's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib {{section}}
{{includes}}
.temp {{temp}}

* SUPPLIES AND SIDE INPUTS
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0
{{side_sources}}

* INPUT EDGE AND DRIVER
* The configuration's driver shape ({{shape}}) at the corner's FO4 slew, rising then falling.
VIN in 0 PWL({{input}})
XDRIVER drive in VDD VSS sg13g2_inv_1

* CELL AND LOAD
* The pin current passes a 0 V source of its own, for the pin's settled charge.
VSENSE drive {{pin}} 0
XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 {{load_farad}}

* TEMPERATURE ECHO
BTEMPER temper_echo 0 V=temper

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}

* IN RISES, THE PIN FALLS
meas tran delay_fall trig v(in) val={{input_rise}} rise=1 targ v(drive) val={{output_fall}} fall=1
meas tran crossing_fall trig v(in) val={{input_rise}} rise=1 targ v(drive) val={{slew_low_fall}} fall=1
meas tran slew_fall trig v(drive) val={{slew_high_fall}} fall=1 targ v(drive) val={{slew_low_fall}} fall=1
meas tran through_fall trig v(drive) val={{input_fall}} fall=1 targ v({{output}}) val={{output_level_fall}} {{output_edge_fall}}=1
meas tran charge_fall integ i(VSENSE) from={{start}} to={{first_end}}
meas tran settle_fall find v(drive) at={{first_end}}

* IN FALLS, THE PIN RISES
meas tran delay_rise trig v(in) val={{input_fall}} fall=1 targ v(drive) val={{output_rise}} rise=1
meas tran crossing_rise trig v(in) val={{input_fall}} fall=1 targ v(drive) val={{slew_high_rise}} rise=1
meas tran slew_rise trig v(drive) val={{slew_low_rise}} rise=1 targ v(drive) val={{slew_high_rise}} rise=1
meas tran through_rise trig v(drive) val={{input_rise}} rise=1 targ v({{output}}) val={{output_level_rise}} {{output_edge_rise}}=1
meas tran charge_rise integ i(VSENSE) from={{first_end}} to={{stop}}
meas tran settle_rise find v(drive) at={{last}}

meas tran temper_seen find v(temper_echo) at=0
meas tran vdd_seen find v(VDD) at=0
let load_seen = @cload[capacitance]
echo "egc load=$&load_seen delay_fall=$&delay_fall crossing_fall=$&crossing_fall slew_fall=$&slew_fall through_fall=$&through_fall charge_fall=$&charge_fall settle_fall=$&settle_fall delay_rise=$&delay_rise crossing_rise=$&crossing_rise slew_rise=$&slew_rise through_rise=$&through_rise charge_rise=$&charge_rise settle_rise=$&settle_rise temper=$&temper_seen vdd=$&vdd_seen"
.endc
.end
