* egcarry plain capacitor: sg13g2_inv_1 into {{capacitor}} pF, input slew {{slew_rise}}/{{slew_fall}} ns (rise/fall), corner {{corner}} ({{vdd}} V, {{temp}} C), {{view}} view
* Run with 'ngspice -b' beside the kit's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib {{section}}
.include {{inverter}}
.temp {{temp}}

* SUPPLIES
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0

* INPUT EDGE, DRIVER AND CAPACITOR
* The same input ({{shape}}) and driver as the pin capacitance deck, the pin replaced by a capacitor.
VIN in 0 PWL({{input}})
XDRIVER drive in VDD VSS sg13g2_inv_1
CPLAIN drive 0 {{capacitor_farad}}

* TEMPERATURE ECHO
BTEMPER temper_echo 0 V=temper

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}

* IN RISES, THE CAPACITOR FALLS
meas tran delay_fall trig v(in) val={{input_rise}} rise=1 targ v(drive) val={{output_fall}} fall=1
meas tran settle_fall find v(drive) at={{first_end}}

* IN FALLS, THE CAPACITOR RISES
meas tran delay_rise trig v(in) val={{input_fall}} fall=1 targ v(drive) val={{output_rise}} rise=1
meas tran settle_rise find v(drive) at={{last}}

meas tran temper_seen find v(temper_echo) at=0
meas tran vdd_seen find v(VDD) at=0
let capacitor_seen = @cplain[capacitance]
echo "egc capacitor=$&capacitor_seen delay_fall=$&delay_fall settle_fall=$&settle_fall delay_rise=$&delay_rise settle_rise=$&settle_rise temper=$&temper_seen vdd=$&vdd_seen"
.endc
.end
