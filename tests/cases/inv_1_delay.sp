* sg13g2_inv_1 A to Y delay and slew, a second deck apart from the templates, driver-shape input, corner typ_nom_25 (1.2 V, 25 C), schematic view
* Fill the netlist, input (PWL points, s and V) and load (F) fields, then run 'ngspice -b' beside the kit's
* .spiceinit with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25
.param vdd=1.2 load={{load}}

* SUPPLIES
VVDD VDD 0 {vdd}
VVSS VSS 0 0

* INPUT
* The driver shape stretched to the slew, rising from 0.1 ns and falling from 3 ns.
VA A 0 PWL({{input}})

* CELL AND LOAD
XINV Y A VDD VSS sg13g2_inv_1
CL Y 0 {load}

* ONE THREAD
* In batch mode ngspice runs this block before the .tran, whose run then takes one thread.
.control
set num_threads=1
.endc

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
