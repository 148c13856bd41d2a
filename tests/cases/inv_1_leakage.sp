* sg13g2_inv_1 and sg13g2_nand2_2 leakage per input state, a second deck apart from the templates, one operating point, corner typ_nom_25 (1.2 V, 25 C), schematic view
* Fill the netlist field, then run 'ngspice -b' beside the kit's .spiceinit with PDK_ROOT set and
* PDK=ihp-sg13g2. Each state is a copy of its cell with a supply and input sources of its own, so
* one operating point gives every state's currents.
.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25
.param vdd=1.2

* SG13G2_INV_1, A LOW
VSUPPLY_INV_0 VDD_INV_0 0 {vdd}
VA_INV_0 A_INV_0 0 0
XINV_0 Y_INV_0 A_INV_0 VDD_INV_0 0 sg13g2_inv_1

* SG13G2_INV_1, A HIGH
VSUPPLY_INV_1 VDD_INV_1 0 {vdd}
VA_INV_1 A_INV_1 0 {vdd}
XINV_1 Y_INV_1 A_INV_1 VDD_INV_1 0 sg13g2_inv_1

* SG13G2_NAND2_2, A LOW, B LOW
VSUPPLY_NAND_00 VDD_NAND_00 0 {vdd}
VA_NAND_00 A_NAND_00 0 0
VB_NAND_00 B_NAND_00 0 0
XNAND_00 Y_NAND_00 A_NAND_00 B_NAND_00 VDD_NAND_00 0 sg13g2_nand2_2

* SG13G2_NAND2_2, A LOW, B HIGH
VSUPPLY_NAND_01 VDD_NAND_01 0 {vdd}
VA_NAND_01 A_NAND_01 0 0
VB_NAND_01 B_NAND_01 0 {vdd}
XNAND_01 Y_NAND_01 A_NAND_01 B_NAND_01 VDD_NAND_01 0 sg13g2_nand2_2

* SG13G2_NAND2_2, A HIGH, B LOW
VSUPPLY_NAND_10 VDD_NAND_10 0 {vdd}
VA_NAND_10 A_NAND_10 0 {vdd}
VB_NAND_10 B_NAND_10 0 0
XNAND_10 Y_NAND_10 A_NAND_10 B_NAND_10 VDD_NAND_10 0 sg13g2_nand2_2

* SG13G2_NAND2_2, A HIGH, B HIGH
VSUPPLY_NAND_11 VDD_NAND_11 0 {vdd}
VA_NAND_11 A_NAND_11 0 {vdd}
VB_NAND_11 B_NAND_11 0 {vdd}
XNAND_11 Y_NAND_11 A_NAND_11 B_NAND_11 VDD_NAND_11 0 sg13g2_nand2_2

* CURRENT OF EVERY SOURCE
* ngspice counts a source's current from its positive node through the source, so the current
* a source drives out into the cell is -i().
.control
set num_threads=1
op
print i(VSUPPLY_INV_0) i(VA_INV_0)
print i(VSUPPLY_INV_1) i(VA_INV_1)
print i(VSUPPLY_NAND_00) i(VA_NAND_00) i(VB_NAND_00)
print i(VSUPPLY_NAND_01) i(VA_NAND_01) i(VB_NAND_01)
print i(VSUPPLY_NAND_10) i(VA_NAND_10) i(VB_NAND_10)
print i(VSUPPLY_NAND_11) i(VA_NAND_11) i(VB_NAND_11)
.endc
.end
