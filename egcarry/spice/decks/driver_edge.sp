* egcarry driver edge: sg13g2_inv_1 into four inv_1 ({{fanout}}), input ramp {{slew_rise}}/{{slew_fall}} ns, corner {{corner}} ({{vdd}} V, {{temp}} C), {{view}} view
* Run with 'ngspice -b' beside the kit's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2.
* Writes {{data}}: time, the ramp, stage 0's output and stage 1's output.
.lib cornerMOSlv.lib {{section}}
.include {{netlist}}
.temp {{temp}}

* SUPPLIES
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0

* INPUT RAMP
VIN ramp 0 PULSE(0 {{vdd}} {{start}} {{ramp_rise}} {{ramp_fall}} {{high}} {{period}})

* STAGE 0: SHAPING INVERTER, FANOUT OF FOUR
XSTAGE0 edge0 ramp VDD VSS sg13g2_inv_1
XSIDE1 side1 edge0 VDD VSS sg13g2_inv_1
XSIDE2 side2 edge0 VDD VSS sg13g2_inv_1
XSIDE3 side3 edge0 VDD VSS sg13g2_inv_1

* STAGE 1: THE DRIVER, FANOUT OF FOUR
XSTAGE1 edge1 edge0 VDD VSS sg13g2_inv_1
XFAN1 fan1 edge1 VDD VSS sg13g2_inv_1
XFAN2 fan2 edge1 VDD VSS sg13g2_inv_1
XFAN3 fan3 edge1 VDD VSS sg13g2_inv_1
XFAN4 fan4 edge1 VDD VSS sg13g2_inv_1

* LOADS OF THE FANOUT
{{fanout_loads}}

* TEMPERATURE ECHO
BTEMPER temper_echo 0 V=temper

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}

* FIRST EDGE: RAMP RISES, STAGE 1 RISES
meas tran slew0_fall trig v(edge0) val={{upper_fall}} fall=1 targ v(edge0) val={{lower_fall}} fall=1
meas tran slew1_rise trig v(edge1) val={{lower_rise}} rise=1 targ v(edge1) val={{upper_rise}} rise=1

* SECOND EDGE: RAMP FALLS, STAGE 1 FALLS
meas tran slew0_rise trig v(edge0) val={{lower_rise}} rise=1 targ v(edge0) val={{upper_rise}} rise=1
meas tran slew1_fall trig v(edge1) val={{upper_fall}} fall=1 targ v(edge1) val={{lower_fall}} fall=1

meas tran temper_seen find v(temper_echo) at=0
meas tran vdd_seen find v(VDD) at=0
echo "egc slew0_fall=$&slew0_fall slew1_rise=$&slew1_rise slew0_rise=$&slew0_rise slew1_fall=$&slew1_fall temper=$&temper_seen vdd=$&vdd_seen"

* WHOLE EDGES
set wr_singlescale
set wr_vecnames
wrdata {{data}} v(ramp) v(edge0) v(edge1)
.endc
.end
