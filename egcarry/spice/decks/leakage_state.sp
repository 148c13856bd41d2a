{{alters}}
op
let power = -{{vdd}} * ({{currents}})
let supply = -{{vdd}} * i(VVDD)
let temper_seen = v(temper_echo)
let vdd_seen = v(VDD)
echo "egc state={{state}} power=$&power supply=$&supply temper=$&temper_seen vdd=$&vdd_seen"
