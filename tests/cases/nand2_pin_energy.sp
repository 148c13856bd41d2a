* sg13g2_nand2_2 supply energy of pin A toggling with B held low and Y held high, a second deck apart from the templates, driver-shape input, corner typ_nom_25 (1.2 V, 25 C), schematic view
* Fill the netlist, input (PWL points, s and V) and load (F) fields, then run 'ngspice -b' beside the kit's
* .spiceinit with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25
.param vdd=1.2 load={{load}}

* SUPPLIES AND HELD INPUT
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VB B 0 0

* TOGGLING INPUT
* The driver shape stretched to the slew, rising from 0.1 ns and falling from 3 ns.
VA A 0 PWL({{input}})

* CELL AND LOAD
XNAND Y A B VDD VSS sg13g2_nand2_2
CL Y 0 {load}

* ONE THREAD
* In batch mode ngspice runs this block before the .tran, whose run then takes one thread.
.control
set num_threads=1
.endc

.tran 0.5p 4n 0 0.5p

* INPUT SLEW
.measure tran input_slew trig v(A) val={0.2*vdd} rise=1 targ v(A) val={0.8*vdd} rise=1

* OUTPUT HELD HIGH
.measure tran low min v(Y) from=0 to=4n

* SUPPLY ENERGY OF EACH HALF
* Each half lasts 0.75 ns from the start of its input edge, which suits a 0.1 ns input slew. With
* B low the node between the two NMOS floats and creeps on by subthreshold current, so the energy
* depends on the window and these stay near the product's. The A-rise half is also taken over the
* whole high time, to show the creep. ngspice counts a source's current from its positive node
* through the source, so the energy VVDD gives is -vdd times the integral of i(VVDD).
.measure tran rise_charge integ i(VVDD) from=0.1n to=0.85n
.measure tran fall_charge integ i(VVDD) from=3n to=3.75n
.measure tran rise_charge_whole integ i(VVDD) from=0.1n to=3n
.measure tran rise_energy param='-vdd*rise_charge'
.measure tran fall_energy param='-vdd*fall_charge'
.measure tran rise_energy_whole param='-vdd*rise_charge_whole'
.end
