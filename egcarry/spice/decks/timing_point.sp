* POINT {{point}}: input slew {{slew}} ns
alter cload {{load}}
alter @vin[pwl] = [ {{input}} ]
tran {{step}} {{stop}} 0 {{step}}

* FIRST EDGE: INPUT RISES
meas tran delay1 trig v({{pin}}) val={{input_rise}} rise=1 targ v({{output}}) val={{output_mid1}} {{edge1}}=1
meas tran slew1 trig v({{output}}) val={{slew_from1}} {{edge1}}=1 targ v({{output}}) val={{slew_to1}} {{edge1}}=1
meas tran settle1 find v({{output}}) at={{first_end}}

* SECOND EDGE: INPUT FALLS
meas tran delay2 trig v({{pin}}) val={{input_fall}} fall=1 targ v({{output}}) val={{output_mid2}} {{edge2}}=1
meas tran slew2 trig v({{output}}) val={{slew_from2}} {{edge2}}=1 targ v({{output}}) val={{slew_to2}} {{edge2}}=1
meas tran settle2 find v({{output}}) at={{last}}

* SUPPLY AND LOAD CHARGE OF EACH HALF
* The load's charge and leakage come off afterwards, to leave the cell's internal energy.
meas tran charge1 integ i(VVDD) from={{start}} to={{first_end}}
meas tran charge2 integ i(VVDD) from={{first_end}} to={{last}}
meas tran load1 integ i(VLOAD) from={{start}} to={{first_end}}
meas tran load2 integ i(VLOAD) from={{first_end}} to={{last}}

meas tran temper_seen find v(temper_echo) at=0
meas tran vdd_seen find v(VDD) at=0
let load_seen = @cload[capacitance]
echo "egc point={{point}} load=$&load_seen delay1=$&delay1 slew1=$&slew1 settle1=$&settle1 delay2=$&delay2 slew2=$&slew2 settle2=$&settle2 charge1=$&charge1 charge2=$&charge2 load1=$&load1 load2=$&load2 temper=$&temper_seen vdd=$&vdd_seen"
