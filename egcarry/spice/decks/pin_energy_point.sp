* POINT {{point}}: input slew {{slew}} ns
alter @vin[pwl] = [ {{input}} ]
tran {{step}} {{stop}} 0 {{step}}

* SUPPLY CHARGE OF EACH HALF AND OF ITS LAST FIFTH
meas tran charge1 integ i(VVDD) from={{start}} to={{first_end}}
meas tran tail1 integ i(VVDD) from={{tail1}} to={{first_end}}
meas tran charge2 integ i(VVDD) from={{first_end}} to={{last}}
meas tran tail2 integ i(VVDD) from={{tail2}} to={{last}}

* OUTPUT HELD
meas tran end1 find v({{output}}) at={{first_end}}
meas tran end2 find v({{output}}) at={{last}}
meas tran low min v({{output}}) from={{start}} to={{last}}
meas tran high max v({{output}}) from={{start}} to={{last}}

meas tran temper_seen find v(temper_echo) at=0
meas tran vdd_seen find v(VDD) at=0
echo "egc point={{point}} charge1=$&charge1 tail1=$&tail1 charge2=$&charge2 tail2=$&tail2 end1=$&end1 end2=$&end2 low=$&low high=$&high temper=$&temper_seen vdd=$&vdd_seen"
