* sg13g2_inv_1 supply energy over the output-fall and output-rise halves, a second deck apart from the templates, driver-shape input, corner typ_nom_25 (1.2 V, 25 C), schematic view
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

.tran 0.5p 15n 0 0.5p

* INPUT SLEW
.measure tran input_slew trig v(A) val={0.2*vdd} rise=1 targ v(A) val={0.8*vdd} rise=1

* OUTPUT AT THE END OF EACH HALF
* The output must have settled, or part of one edge's charge falls in the other half.
.measure tran fall_end find v(Y) at=3n
.measure tran rise_end find v(Y) at=15n

* SUPPLY ENERGY OF EACH HALF
* ngspice counts a source's current from its positive node through the source, so the energy
* VVDD gives is -vdd times the integral of i(VVDD).
.measure tran fall_charge integ i(VVDD) from=0 to=3n
.measure tran rise_charge integ i(VVDD) from=3n to=15n
.measure tran fall_energy param='-vdd*fall_charge'
.measure tran rise_energy param='-vdd*rise_charge'
.end
