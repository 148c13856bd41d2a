* POINT {{point}}: h = {{h}}, n = {{multiplier}}
alterparam n = {{multiplier}}
reset
tran {{step}} {{stop}} 0 {{step}}

* HALF 1: IN RISES, OUT RISES
meas tran delay1 trig v(shaped) val={{input1}} td=0 {{edge1}}=1 targ v(out) val={{output_rise}} td=0 rise=1
meas tran settle1 find v(out) at={{fall_at}}
meas tran shaped1 find v(shaped) at={{fall_at}}

* HALF 2: IN FALLS, OUT FALLS
meas tran delay2 trig v(shaped) val={{input2}} td={{fall_at}} {{edge2}}=1 targ v(out) val={{output_fall}} td={{fall_at}} fall=1
meas tran settle2 find v(out) at={{end}}
meas tran shaped2 find v(shaped) at={{end}}

meas tran temper_seen find v(temper_echo) at=0
meas tran vdd_seen find v(VDD) at=0
let multiplier_seen = @rmultiplier[resistance]
echo "egc point={{point}} h={{h}} multiplier=$&multiplier_seen delay1=$&delay1 settle1=$&settle1 shaped1=$&shaped1 delay2=$&delay2 settle2=$&settle2 shaped2=$&shaped2 temper=$&temper_seen vdd=$&vdd_seen"
