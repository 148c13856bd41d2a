* Path a[1] to s[2] of the 8-bit Kogge-Stone (tests/cases/adders/kogge_stone_8.v) through gn_1_0, gm_1_1 and sum_2_4, a second deck apart from egcarry/paths.py and egcarry/adders/reference.py, driver-shape input, corner typ_nom_25 (1.2 V, 25 C), schematic view
* Wires of tests/cases/adders_deck/ks8_s2.spef; off-path cells loaded by the made-up pin
* capacitances of tests/test_adders_reference.py. Fill the netlist and input (PWL points, s and V)
* fields, then run 'ngspice -b' beside the kit's .spiceinit with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25
.param vdd=1.2

* SUPPLIES
VVDD VDD 0 {vdd}
VVSS VSS 0 0

* INPUT
* The driver shape stretched to the slew, rising from 0.1 ns and falling from 3 ns.
VIN pa1 0 PWL({{input}})

* NET A[1]
* Port, a 40 ohm segment to the tap of h_1_0 and pn_1_0, another to gn_1_0 A.
R1 pa1 ta1 40
R2 ta1 ga1 40
C1 pa1 0 0.3f
C2 ta1 0 0.6f
C3 ga1 0 0.3f

* STAGE 1: GN_1_0, NAND2_2 A, B HIGH
XGN10 gn10 ga1 VDD VDD VSS sg13g2_nand2_2

* OFF-PATH ON A[1]
* h_1_0 xor2 A with B low, its X rising into inv_1_4 A (2.31 fF). pn_1_0 a21oi A1 with A2 tied
* high and B1 low, its Y falling into gm_1_1 A1 and pm_2_1 B1 (5.225 fF).
XH10 xh10 ta1 VSS VDD VSS sg13g2_xor2_1
CH10 xh10 0 2.31f
XPN10 ypn10 ta1 VDD VSS VDD VSS sg13g2_a21oi_1
CPN10 ypn10 0 5.225f

* NET GN_1_0_Y
* Driver, 60 ohm to the tap of gm_2_1 A2, 60 ohm to gm_1_1 B1.
R3 gn10 tg 60
R4 tg gb1 60
C4 gn10 0 0.5f
C5 tg 0 1.0f
C6 gb1 0 0.5f

* STAGE 2: GM_1_1, O21AI B1, A1 LOW AND A2 HIGH
XGM11 gm11 VSS VDD gb1 VDD VSS sg13g2_o21ai_1

* OFF-PATH ON GN_1_0_Y
* gm_2_1 o21ai A2 with A1 low and B1 high, its Y rising into gm_2_2 B1 and gm_4_2 A2 (5.67 fF).
XGM21 ygm21 VSS tg VDD VDD VSS sg13g2_o21ai_1
CGM21 ygm21 0 5.67f

* NET GM_1_1_Y
* Four 30 ohm segments: inv_1_3 A at the first tap, gm_3_2 A2 at the second, sum_2_4 B at the end.
R5 gm11 k1 30
R6 k1 k2 30
R7 k2 k3 30
R8 k3 sb 30
C7 gm11 0 0.375f
C8 k1 0 0.75f
C9 k2 0 0.75f
C10 k3 0 0.75f
C11 sb 0 0.375f

* STAGE 3: SUM_2_4, XOR2 B, A LOW
XSUM24 xs2 VSS sb VDD VSS sg13g2_xor2_1

* OFF-PATH ON GM_1_1_Y
* inv_1_3 A, its Y falling into gm_5_3 A2 (2.85 fF). gm_3_2 a21oi A2 with A1 high and B1 low,
* its Y falling into gm_7_3 A2 and sum_4_4 B (7.885 fF).
XINV13 yinv13 k1 VDD VSS sg13g2_inv_1
CINV13 yinv13 0 2.85f
XGM32 ygm32 VDD k2 VSS VDD VSS sg13g2_a21oi_1
CGM32 ygm32 0 7.885f

* NET S[2] AND THE OUTPUT LOAD
R9 xs2 ps2 50
C12 xs2 0 0.5f
C13 ps2 0 0.5f
COUT ps2 0 11.2f

* ONE THREAD
* In batch mode ngspice runs this block before the .tran, whose run then takes one thread.
.control
set num_threads=1
.endc

.tran 1p 6n 0 1p

* INPUT SLEW
.measure tran input_slew trig v(pa1) val={0.2*vdd} rise=1 targ v(pa1) val={0.8*vdd} rise=1

* A[1] RISES, S[2] RISES
.measure tran rise_delay trig v(pa1) val={0.5*vdd} rise=1 targ v(ps2) val={0.5*vdd} rise=1

* A[1] FALLS, S[2] FALLS
.measure tran fall_delay trig v(pa1) val={0.5*vdd} fall=1 targ v(ps2) val={0.5*vdd} fall=1
.end
