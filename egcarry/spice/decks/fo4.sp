* egcarry FO4 slew and delay: sg13g2_inv_1 into four inv_1, each loaded with four inv_1, input slew {{slew_rise}}/{{slew_fall}} ns (rise/fall), corner {{corner}} ({{vdd}} V, {{temp}} C), {{view}} view
* Run with 'ngspice -b' beside the kit's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib {{section}}
.include {{inverter}}
.temp {{temp}}

* SUPPLIES
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0

* INPUT EDGE
* The configuration's driver shape ({{shape}}), rising then its mirror falling.
VIN in 0 PWL({{input}})

* STAGE 0: A LIKE STAGE, FANOUT OF FOUR
XSTAGE0 mid in VDD VSS sg13g2_inv_1
XSIDE1 side1 mid VDD VSS sg13g2_inv_1
XSIDE2 side2 mid VDD VSS sg13g2_inv_1
XSIDE3 side3 mid VDD VSS sg13g2_inv_1

* STAGE 1: FANOUT OF FOUR, EACH LOADED WITH FOUR
XSTAGE1 out mid VDD VSS sg13g2_inv_1
{{fanout}}

* TEMPERATURE ECHO
BTEMPER temper_echo 0 V=temper

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}

* IN RISES, OUT RISES
meas tran delay_rise trig v(mid) val={{input_fall}} fall=1 targ v(out) val={{output_rise}} rise=1
meas tran slew_rise trig v(out) val={{slew_low_rise}} rise=1 targ v(out) val={{slew_high_rise}} rise=1
meas tran settle_rise find v(out) at={{first_end}}

* IN FALLS, OUT FALLS
meas tran delay_fall trig v(mid) val={{input_rise}} rise=1 targ v(out) val={{output_fall}} fall=1
meas tran slew_fall trig v(out) val={{slew_high_fall}} fall=1 targ v(out) val={{slew_low_fall}} fall=1
meas tran settle_fall find v(out) at={{last}}

meas tran temper_seen find v(temper_echo) at=0
meas tran vdd_seen find v(VDD) at=0
echo "egc delay_rise=$&delay_rise slew_rise=$&slew_rise delay_fall=$&delay_fall settle_rise=$&settle_rise slew_fall=$&slew_fall settle_fall=$&settle_fall temper=$&temper_seen vdd=$&vdd_seen"
.endc
.end
