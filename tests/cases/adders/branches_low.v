// Made-up netlist for the recount tests: branches_high.v with the bits swapped, so the branch to s[0] is four gates long, the one to s[1] two, and net gn_0_0_y has three loads against two on gn_1_0_y.
module branches (a, b, s, co);
  input [1:0] a, b;
  output [1:0] s;
  output co;
  wire gn_0_0_y;
  wire gn_1_0_y;
  wire inv_0_1_y;
  wire inv_0_2_y;
  wire buf_0_1_y;
  sg13g2_nand2_2 gn_0_0 (.A(a[0]), .B(b[0]), .Y(gn_0_0_y));
  sg13g2_nand2_2 gn_1_0 (.A(a[1]), .B(b[1]), .Y(gn_1_0_y));
  sg13g2_inv_1 sum_1_3 (.A(gn_1_0_y), .Y(s[1]));
  sg13g2_inv_1 inv_0_1 (.A(gn_0_0_y), .Y(inv_0_1_y));
  sg13g2_buf_8 buf_0_1 (.A(gn_0_0_y), .X(buf_0_1_y));
  sg13g2_inv_1 inv_0_2 (.A(inv_0_1_y), .Y(inv_0_2_y));
  sg13g2_inv_1 sum_0_3 (.A(inv_0_2_y), .Y(s[0]));
  sg13g2_o21ai_1 gm_1_1 (.A1(gn_0_0_y), .A2(buf_0_1_y), .B1(gn_1_0_y), .Y(co));
endmodule
