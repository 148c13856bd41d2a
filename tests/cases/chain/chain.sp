* egcarry chain: six stages from in to out, corner {{corner}} ({{vdd}} V, {{temp}} C), {{view}} view, input slew {{slew}} ns, {{load_ff}} fF at out
* egcarry/chain.py fills the fields. Run the filled deck with 'ngspice -b' beside the kit's .spiceinit,
* with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib {{section}}
.include {{inv_1}}
.include {{nand2_2}}
.temp {{temp}}

* SUPPLIES
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0

* INPUT
* The input rises at the start of the first half and falls at the start of the second.
VIN in 0 PWL({{input}})

* STAGES
* Ports in netlist order, sg13g2_inv_1 Y A VDD VSS and sg13g2_nand2_2 Y A B VDD VSS.
XSTAGE1 n1 in VDD VSS sg13g2_inv_1
XSTAGE2 n2 n1 VDD VDD VSS sg13g2_nand2_2
XSTAGE3 n3 n2 VDD VSS sg13g2_inv_1
XSTAGE4 n4 VDD n3 VDD VSS sg13g2_nand2_2
XSTAGE5 n5 n4 VDD VSS sg13g2_inv_1
XSTAGE6 out n5 VDD VSS sg13g2_inv_1

* EXTRA FANOUT
* Two inv_1 inputs on every stage output, their own outputs unloaded.
XLOAD1A y1a n1 VDD VSS sg13g2_inv_1
XLOAD1B y1b n1 VDD VSS sg13g2_inv_1
XLOAD2A y2a n2 VDD VSS sg13g2_inv_1
XLOAD2B y2b n2 VDD VSS sg13g2_inv_1
XLOAD3A y3a n3 VDD VSS sg13g2_inv_1
XLOAD3B y3b n3 VDD VSS sg13g2_inv_1
XLOAD4A y4a n4 VDD VSS sg13g2_inv_1
XLOAD4B y4b n4 VDD VSS sg13g2_inv_1
XLOAD5A y5a n5 VDD VSS sg13g2_inv_1
XLOAD5B y5b n5 VDD VSS sg13g2_inv_1
XLOAD6A y6a out VDD VSS sg13g2_inv_1
XLOAD6B y6b out VDD VSS sg13g2_inv_1
COUT out 0 {{load}}

* TEMPERATURE ECHO
BTEMPER temper_echo 0 V=temper

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}

* HALF ONE: IN RISES
meas tran input_slew_rise trig v(in) val={{slew_low_rise}} td=0 rise=1 targ v(in) val={{slew_high_rise}} td=0 rise=1
meas tran delay1_rise trig v(in) val={{input_rise}} td=0 rise=1 targ v(n1) val={{output_fall}} td=0 fall=1
meas tran slew1_rise trig v(n1) val={{slew_high_fall}} td=0 fall=1 targ v(n1) val={{slew_low_fall}} td=0 fall=1
meas tran delay2_rise trig v(n1) val={{input_fall}} td=0 fall=1 targ v(n2) val={{output_rise}} td=0 rise=1
meas tran slew2_rise trig v(n2) val={{slew_low_rise}} td=0 rise=1 targ v(n2) val={{slew_high_rise}} td=0 rise=1
meas tran delay3_rise trig v(n2) val={{input_rise}} td=0 rise=1 targ v(n3) val={{output_fall}} td=0 fall=1
meas tran slew3_rise trig v(n3) val={{slew_high_fall}} td=0 fall=1 targ v(n3) val={{slew_low_fall}} td=0 fall=1
meas tran delay4_rise trig v(n3) val={{input_fall}} td=0 fall=1 targ v(n4) val={{output_rise}} td=0 rise=1
meas tran slew4_rise trig v(n4) val={{slew_low_rise}} td=0 rise=1 targ v(n4) val={{slew_high_rise}} td=0 rise=1
meas tran delay5_rise trig v(n4) val={{input_rise}} td=0 rise=1 targ v(n5) val={{output_fall}} td=0 fall=1
meas tran slew5_rise trig v(n5) val={{slew_high_fall}} td=0 fall=1 targ v(n5) val={{slew_low_fall}} td=0 fall=1
meas tran delay6_rise trig v(n5) val={{input_fall}} td=0 fall=1 targ v(out) val={{output_rise}} td=0 rise=1
meas tran slew6_rise trig v(out) val={{slew_low_rise}} td=0 rise=1 targ v(out) val={{slew_high_rise}} td=0 rise=1
meas tran path_rise trig v(in) val={{input_rise}} td=0 rise=1 targ v(out) val={{output_rise}} td=0 rise=1
meas tran settle1_rise find v(n1) at={{fall_at}}
meas tran settle2_rise find v(n2) at={{fall_at}}
meas tran settle3_rise find v(n3) at={{fall_at}}
meas tran settle4_rise find v(n4) at={{fall_at}}
meas tran settle5_rise find v(n5) at={{fall_at}}
meas tran settle6_rise find v(out) at={{fall_at}}

* HALF TWO: IN FALLS
meas tran input_slew_fall trig v(in) val={{slew_high_fall}} td={{fall_at}} fall=1 targ v(in) val={{slew_low_fall}} td={{fall_at}} fall=1
meas tran delay1_fall trig v(in) val={{input_fall}} td={{fall_at}} fall=1 targ v(n1) val={{output_rise}} td={{fall_at}} rise=1
meas tran slew1_fall trig v(n1) val={{slew_low_rise}} td={{fall_at}} rise=1 targ v(n1) val={{slew_high_rise}} td={{fall_at}} rise=1
meas tran delay2_fall trig v(n1) val={{input_rise}} td={{fall_at}} rise=1 targ v(n2) val={{output_fall}} td={{fall_at}} fall=1
meas tran slew2_fall trig v(n2) val={{slew_high_fall}} td={{fall_at}} fall=1 targ v(n2) val={{slew_low_fall}} td={{fall_at}} fall=1
meas tran delay3_fall trig v(n2) val={{input_fall}} td={{fall_at}} fall=1 targ v(n3) val={{output_rise}} td={{fall_at}} rise=1
meas tran slew3_fall trig v(n3) val={{slew_low_rise}} td={{fall_at}} rise=1 targ v(n3) val={{slew_high_rise}} td={{fall_at}} rise=1
meas tran delay4_fall trig v(n3) val={{input_rise}} td={{fall_at}} rise=1 targ v(n4) val={{output_fall}} td={{fall_at}} fall=1
meas tran slew4_fall trig v(n4) val={{slew_high_fall}} td={{fall_at}} fall=1 targ v(n4) val={{slew_low_fall}} td={{fall_at}} fall=1
meas tran delay5_fall trig v(n4) val={{input_fall}} td={{fall_at}} fall=1 targ v(n5) val={{output_rise}} td={{fall_at}} rise=1
meas tran slew5_fall trig v(n5) val={{slew_low_rise}} td={{fall_at}} rise=1 targ v(n5) val={{slew_high_rise}} td={{fall_at}} rise=1
meas tran delay6_fall trig v(n5) val={{input_rise}} td={{fall_at}} rise=1 targ v(out) val={{output_fall}} td={{fall_at}} fall=1
meas tran slew6_fall trig v(out) val={{slew_high_fall}} td={{fall_at}} fall=1 targ v(out) val={{slew_low_fall}} td={{fall_at}} fall=1
meas tran path_fall trig v(in) val={{input_fall}} td={{fall_at}} fall=1 targ v(out) val={{output_fall}} td={{fall_at}} fall=1
meas tran settle1_fall find v(n1) at={{stop}}
meas tran settle2_fall find v(n2) at={{stop}}
meas tran settle3_fall find v(n3) at={{stop}}
meas tran settle4_fall find v(n4) at={{stop}}
meas tran settle5_fall find v(n5) at={{stop}}
meas tran settle6_fall find v(out) at={{stop}}

* ECHO
meas tran temper_seen find v(temper_echo) at=0
meas tran vdd_seen find v(VDD) at=0
echo "egc half=1 input_slew=$&input_slew_rise delay1=$&delay1_rise slew1=$&slew1_rise settle1=$&settle1_rise delay2=$&delay2_rise slew2=$&slew2_rise settle2=$&settle2_rise delay3=$&delay3_rise slew3=$&slew3_rise settle3=$&settle3_rise delay4=$&delay4_rise slew4=$&slew4_rise settle4=$&settle4_rise delay5=$&delay5_rise slew5=$&slew5_rise settle5=$&settle5_rise delay6=$&delay6_rise slew6=$&slew6_rise settle6=$&settle6_rise path=$&path_rise temper=$&temper_seen vdd=$&vdd_seen"
echo "egc half=2 input_slew=$&input_slew_fall delay1=$&delay1_fall slew1=$&slew1_fall settle1=$&settle1_fall delay2=$&delay2_fall slew2=$&slew2_fall settle2=$&settle2_fall delay3=$&delay3_fall slew3=$&slew3_fall settle3=$&settle3_fall delay4=$&delay4_fall slew4=$&slew4_fall settle4=$&settle4_fall delay5=$&delay5_fall slew5=$&slew5_fall settle5=$&settle5_fall delay6=$&delay6_fall slew6=$&slew6_fall settle6=$&settle6_fall path=$&path_fall temper=$&temper_seen vdd=$&vdd_seen"
.endc
.end
