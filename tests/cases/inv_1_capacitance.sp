* sg13g2_inv_1 pin A capacitance, a second deck apart from the templates: one input drives three inv_1 drivers, into pin A, into c_rise and into c_fall, corner typ_nom_25 (1.2 V, 25 C), schematic view
* Fill the netlist, input (PWL points, s and V), load (F, at the driven inverter's output),
* c_rise and c_fall (F) fields, then run 'ngspice -b' beside the kit's .spiceinit with PDK_ROOT
* set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25
.param vdd=1.2

* SUPPLIES
VVDD VDD 0 {vdd}
VVSS VSS 0 0

* INPUT
* The driver shape at the FO4 slews, rising from 0.1 ns and falling from 3 ns.
VIN in 0 PWL({{input}})

* DRIVER INTO THE PIN
XDRIVE_PIN pin in VDD VSS sg13g2_inv_1
XPIN y pin VDD VSS sg13g2_inv_1
CL y 0 {{load}}

* DRIVERS INTO PLAIN CAPACITORS
XDRIVE_RISE plain_rise in VDD VSS sg13g2_inv_1
CRISE plain_rise 0 {{c_rise}}
XDRIVE_FALL plain_fall in VDD VSS sg13g2_inv_1
CFALL plain_fall 0 {{c_fall}}

* ONE THREAD
* In batch mode ngspice runs this block before the .tran, whose run then takes one thread.
.control
set num_threads=1
.endc

.tran 1p 6n 0 1p

* IN RISES, THE DRIVEN NODES FALL
* Delay to 50 %, crossing of 20 % (80 % of the swing made) and the 80-20 % slew.
.measure tran pin_delay_fall trig v(in) val={0.5*vdd} rise=1 targ v(pin) val={0.5*vdd} fall=1
.measure tran plain_delay_fall trig v(in) val={0.5*vdd} rise=1 targ v(plain_fall) val={0.5*vdd} fall=1
.measure tran pin_crossing_fall trig v(in) val={0.5*vdd} rise=1 targ v(pin) val={0.2*vdd} fall=1
.measure tran plain_crossing_fall trig v(in) val={0.5*vdd} rise=1 targ v(plain_fall) val={0.2*vdd} fall=1
.measure tran pin_slew_fall trig v(pin) val={0.8*vdd} fall=1 targ v(pin) val={0.2*vdd} fall=1
.measure tran plain_slew_fall trig v(plain_fall) val={0.8*vdd} fall=1 targ v(plain_fall) val={0.2*vdd} fall=1

* IN FALLS, THE DRIVEN NODES RISE
.measure tran pin_delay_rise trig v(in) val={0.5*vdd} fall=1 targ v(pin) val={0.5*vdd} rise=1
.measure tran plain_delay_rise trig v(in) val={0.5*vdd} fall=1 targ v(plain_rise) val={0.5*vdd} rise=1
.measure tran pin_crossing_rise trig v(in) val={0.5*vdd} fall=1 targ v(pin) val={0.8*vdd} rise=1
.measure tran plain_crossing_rise trig v(in) val={0.5*vdd} fall=1 targ v(plain_rise) val={0.8*vdd} rise=1
.measure tran pin_slew_rise trig v(pin) val={0.2*vdd} rise=1 targ v(pin) val={0.8*vdd} rise=1
.measure tran plain_slew_rise trig v(plain_rise) val={0.2*vdd} rise=1 targ v(plain_rise) val={0.8*vdd} rise=1
.end
