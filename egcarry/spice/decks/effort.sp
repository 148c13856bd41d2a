* egcarry effort: {{cell}} {{arc}} with {{side}}, h = {{fanouts}}, input slews {{rise_slew}} ns rise and {{fall_slew}} ns fall, Cin {{cin_ff}} fF against inv_1 {{cinv_ff}} fF, corner {{corner}} ({{vdd}} V, {{temp}} C), {{view}} view
* egcarry/effort.py fills the fields. Run the filled deck with 'ngspice -b' beside the kit's
* .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib {{section}}
{{includes}}
.temp {{temp}}

* SUPPLIES
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0

* INPUT
* The configuration's driver shape at the corner's FO4 slews, rising at the start of the first
* half and falling at the start of the second. Shape: {{shape}}.
VIN in 0 PWL({{input}})

* LOAD STAGE
* One sg13g2_inv_1 carrying four sg13g2_inv_1. Each point takes n = h Cin / C_inv stages through
* the instance multiplier, so that h need not give a whole number of inverters. The inner
* instances carry m=1 because ngspice passes a multiplier down to them, and an instance of a
* subcircuit without parameters refuses it otherwise.
.subckt effort_load in VDD VSS
{{load_stage}}
.ends

* SHAPING STAGE AND GATE UNDER TEST
* The shaping stage is a copy of the gate under test with the same side state and the same load,
* and drives the gate's pin on top of it. Side inputs go to VDD or VSS.
* Ports in netlist order: {{ports}}.
.param n = 1
{{shaping}}
XSHAPELOAD shaped VDD VSS effort_load m={n}
{{gate}}
XLOAD out VDD VSS effort_load m={n}

* ECHOES
* RMULTIPLIER carries the multiplier as ngspice took it after each reset.
BTEMPER temper_echo 0 V=temper
RMULTIPLIER multiplier_echo 0 {n}

.control
set num_threads=1

* One point a fanout, each a reset after the new multiplier.
{{points}}
.endc
.end
