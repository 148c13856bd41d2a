* egcarry chain stage 1 alone: sg13g2_inv_1 into a plain {{load}} F, corner {{corner}} ({{vdd}} V, {{temp}} C), {{view}} view, input slew {{slew}} ns
* egcarry/chain.py fills the fields, with the chain deck's input source. Run the filled deck with
* 'ngspice -b' beside the kit's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib {{section}}
.include {{inv_1}}
.temp {{temp}}

* SUPPLIES
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0

* INPUT
VIN in 0 PWL({{input}})

* STAGE AND CAPACITOR
XSTAGE1 n1 in VDD VSS sg13g2_inv_1
CLOAD n1 0 {{load}}

* TEMPERATURE ECHO
BTEMPER temper_echo 0 V=temper

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}

* HALF ONE: IN RISES, n1 FALLS
meas tran delay_fall trig v(in) val={{input_rise}} td=0 rise=1 targ v(n1) val={{output_fall}} td=0 fall=1
meas tran slew_fall trig v(n1) val={{slew_high_fall}} td=0 fall=1 targ v(n1) val={{slew_low_fall}} td=0 fall=1
meas tran settle_fall find v(n1) at={{fall_at}}

* HALF TWO: IN FALLS, n1 RISES
meas tran delay_rise trig v(in) val={{input_fall}} td={{fall_at}} fall=1 targ v(n1) val={{output_rise}} td={{fall_at}} rise=1
meas tran slew_rise trig v(n1) val={{slew_low_rise}} td={{fall_at}} rise=1 targ v(n1) val={{slew_high_rise}} td={{fall_at}} rise=1
meas tran settle_rise find v(n1) at={{stop}}

* ECHO
meas tran temper_seen find v(temper_echo) at=0
meas tran vdd_seen find v(VDD) at=0
let load_seen = @cload[capacitance]
echo "egc load=$&load_seen delay_fall=$&delay_fall slew_fall=$&slew_fall settle_fall=$&settle_fall delay_rise=$&delay_rise slew_rise=$&slew_rise settle_rise=$&settle_rise temper=$&temper_seen vdd=$&vdd_seen"
.endc
.end
