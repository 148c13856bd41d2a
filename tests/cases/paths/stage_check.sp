* Stage 1 of the chain case (tests/cases/paths/chain.toml) with its receivers, a second deck apart from egcarry/paths.py, driver-shape input, corner typ_nom_25 (1.2 V, 25 C), schematic view
* Fill the netlist and input (PWL points, s and V) fields, then run 'ngspice -b' beside the kit's
* .spiceinit with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25
.param vdd=1.2

* SUPPLIES
VVDD VDD 0 {vdd}
VVSS VSS 0 0

* INPUT
* The driver shape stretched to the slew, rising from 0.1 ns and falling from 3 ns.
VIN in 0 PWL({{input}})

* STAGE 1 AND ITS RECEIVERS
XSTAGE1 n1 in VDD VSS sg13g2_inv_1
XLOAD1A y1a n1 VDD VSS sg13g2_inv_1
XLOAD1B y1b n1 VDD VSS sg13g2_inv_1

* STAGE 2, LOADED AS IN THE PATH
* nand2_2 A with B high, driving its two receivers and stage 3, whose outputs are left unloaded.
XSTAGE2 n2 n1 VDD VDD VSS sg13g2_nand2_2
XLOAD2A y2a n2 VDD VSS sg13g2_inv_1
XLOAD2B y2b n2 VDD VSS sg13g2_inv_1
XSTAGE3 n3 n2 VDD VSS sg13g2_inv_1

* ONE THREAD
* In batch mode ngspice runs this block before the .tran, whose run then takes one thread.
.control
set num_threads=1
.endc

.tran 1p 6n 0 1p

* INPUT SLEW
.measure tran input_slew trig v(in) val={0.2*vdd} rise=1 targ v(in) val={0.8*vdd} rise=1

* IN RISES, N1 FALLS
.measure tran fall_delay trig v(in) val={0.5*vdd} rise=1 targ v(n1) val={0.5*vdd} fall=1

* IN FALLS, N1 RISES
.measure tran rise_delay trig v(in) val={0.5*vdd} fall=1 targ v(n1) val={0.5*vdd} rise=1
.end
