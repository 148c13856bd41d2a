* POINT {{point}}: {{capacitor}} pF
alter cplain {{capacitor_farad}}
tran {{step}} {{stop}} 0 {{step}}

* IN RISES, THE CAPACITOR FALLS
meas tran delay_fall trig v(in) val={{input_rise}} rise=1 targ v(drive) val={{output_fall}} fall=1
meas tran crossing_fall trig v(in) val={{input_rise}} rise=1 targ v(drive) val={{slew_low_fall}} fall=1
meas tran slew_fall trig v(drive) val={{slew_high_fall}} fall=1 targ v(drive) val={{slew_low_fall}} fall=1
meas tran settle_fall find v(drive) at={{first_end}}

* IN FALLS, THE CAPACITOR RISES
meas tran delay_rise trig v(in) val={{input_fall}} fall=1 targ v(drive) val={{output_rise}} rise=1
meas tran crossing_rise trig v(in) val={{input_fall}} fall=1 targ v(drive) val={{slew_high_rise}} rise=1
meas tran slew_rise trig v(drive) val={{slew_low_rise}} rise=1 targ v(drive) val={{slew_high_rise}} rise=1
meas tran settle_rise find v(drive) at={{last}}

meas tran temper_seen find v(temper_echo) at=0
meas tran vdd_seen find v(VDD) at=0
let capacitor_seen = @cplain[capacitance]
echo "egc point={{point}} capacitor=$&capacitor_seen delay_fall=$&delay_fall crossing_fall=$&crossing_fall slew_fall=$&slew_fall settle_fall=$&settle_fall delay_rise=$&delay_rise crossing_rise=$&crossing_rise slew_rise=$&slew_rise settle_rise=$&settle_rise temper=$&temper_seen vdd=$&vdd_seen"
