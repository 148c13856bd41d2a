// Made up for tests/test_adders_wires.py: a[0] and inv_0_0_y span 4 bits, nand_4_1_y 1, co none (6 bits, co at bit 5).
module two_nets (a, co);
  input [0:0] a;
  output co;
  wire inv_0_0_y;
  wire nand_4_1_y;
  sg13g2_inv_1 inv_0_0 (.A(a[0]), .Y(inv_0_0_y));
  sg13g2_nand2_2 nand_4_1 (.A(inv_0_0_y), .B(a[0]), .Y(nand_4_1_y));
  sg13g2_inv_1 inv_5_2 (.A(nand_4_1_y), .Y(co));
endmodule
