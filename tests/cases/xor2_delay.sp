* sg13g2_xor2_1 A to X delay with B held, a second deck apart from the templates, driver-shape input, corner typ_nom_25 (1.2 V, 25 C), schematic view
* Fill the netlist, input (PWL points, s and V), b (0 or 1) and load (F) fields, then run 'ngspice -b'
* beside the kit's .spiceinit with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25
.param vdd=1.2 load={{load}} b={{b}}

* SUPPLIES
VVDD VDD 0 {vdd}
VVSS VSS 0 0

* INPUTS
* A is the driver shape stretched to the slew, rising from 0.1 ns and falling from 3 ns. B is held.
VA A 0 PWL({{input}})
VB B 0 {b*vdd}

* CELL AND LOAD
XXOR X A B VDD VSS sg13g2_xor2_1
CL X 0 {load}

* ONE THREAD
* In batch mode ngspice runs this block before the .tran, whose run then takes one thread.
.control
set num_threads=1
.endc

.tran 1p 6n 0 1p

* OUTPUT AFTER EACH INPUT EDGE
* The output level before the first edge and after each edge tells the sense.
.measure tran level_before find v(X) at=90p
.measure tran delay_after_rise trig v(A) val={0.5*vdd} rise=1 targ v(X) val={0.5*vdd} cross=1
.measure tran level_after_rise find v(X) at=2.9n
.measure tran delay_after_fall trig v(A) val={0.5*vdd} fall=1 targ v(X) val={0.5*vdd} cross=2
.measure tran level_after_fall find v(X) at=5.9n
.end
