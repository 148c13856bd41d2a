* egcarry plain capacitor sweep: sg13g2_inv_1 into {{count}} capacitors from {{low}} to {{high}} pF, input slew {{slew_rise}}/{{slew_fall}} ns (rise/fall), corner {{corner}} ({{vdd}} V, {{temp}} C), {{view}} view
* Run with 'ngspice -b' beside the kit's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib {{section}}
.include {{inverter}}
.temp {{temp}}

* SUPPLIES
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0

* INPUT EDGE, DRIVER AND CAPACITOR
* The same input ({{shape}}) and driver as the pin capacitance deck, the pin replaced by a capacitor.
VIN in 0 PWL({{input}})
XDRIVER drive in VDD VSS sg13g2_inv_1
CPLAIN drive 0 1e-15

* TEMPERATURE ECHO
BTEMPER temper_echo 0 V=temper

.control
set num_threads=1

* One transient a capacitor.
{{points}}
.endc
.end
