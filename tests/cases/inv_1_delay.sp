* sg13g2_inv_1 A to Y delay and slew, a second deck apart from the templates, PWL input, corner typ_nom_25 (1.2 V, 25 C), schematic view
* Fill the netlist, ramp (s, 0 to VDD) and load (F) fields, then run 'ngspice -b' beside the kit's
* .spiceinit with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25
.param vdd=1.2 ramp={{ramp}} load={{load}}

* SUPPLIES
VVDD VDD 0 {vdd}
VVSS VSS 0 0

* INPUT
* A straight ramp from 0 to VDD in 'ramp' at 0.1 ns and back at 3 ns. Its 20-80 % time is
* 0.6 ramp, the index slew.
VA A 0 PWL(0 0 100p 0 {100p+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

* CELL AND LOAD
XINV Y A VDD VSS sg13g2_inv_1
CL Y 0 {load}

.tran 1p 6n 0 1p

* INPUT SLEW
.measure tran input_slew trig v(A) val={0.2*vdd} rise=1 targ v(A) val={0.8*vdd} rise=1

* OUTPUT FALLS
.measure tran fall_delay trig v(A) val={0.5*vdd} rise=1 targ v(Y) val={0.5*vdd} fall=1
.measure tran fall_slew trig v(Y) val={0.8*vdd} fall=1 targ v(Y) val={0.2*vdd} fall=1

* OUTPUT RISES
.measure tran rise_delay trig v(A) val={0.5*vdd} fall=1 targ v(Y) val={0.5*vdd} rise=1
.measure tran rise_slew trig v(Y) val={0.2*vdd} rise=1 targ v(Y) val={0.8*vdd} rise=1
.end
