* sg13g2_inv_1 pin A capacitance, a second deck apart from the templates, charge over each input edge, corner typ_nom_25 (1.2 V, 25 C), schematic view
* Fill the netlist, input (PWL points, s and V), edge (s, the length of one edge) and load (F) fields, then run 'ngspice -b' beside the kit's
* .spiceinit with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25
.param vdd=1.2 edge={{edge}} load={{load}}

* SUPPLIES
VVDD VDD 0 {vdd}
VVSS VSS 0 0

* INPUT
* The driver shape stretched to the slew, rising from 0.1 ns and falling from 3 ns. The pin
* current passes a 0 V source of its own, so the charge is not read from the input source.
VDRIVE DRIVE 0 PWL({{input}})
VSENSE DRIVE A 0

* CELL AND LOAD
XINV Y A VDD VSS sg13g2_inv_1
CL Y 0 {load}

.tran 1p 6n 0 1p

* CHARGE INTO THE PIN OVER EACH EDGE
.measure tran charge_rise integ i(VSENSE) from=100p to={100p+edge}
.measure tran charge_fall integ i(VSENSE) from=3n to={3n+edge}
.end
