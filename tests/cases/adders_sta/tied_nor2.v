// A made-up design for tests/test_adders_sta.py: an a21oi used as NOR2 (A2 tied 1'b1) between two inverters, and a short path beside it.
module tied_nor2 (a, b, s);
  input [1:0] a;
  input b;
  output [1:0] s;
  wire n1, n2;
  sg13g2_inv_1 first (.A(b), .Y(n1));
  sg13g2_a21oi_1 gate (.A1(a[0]), .A2(1'b1), .B1(n1), .Y(n2));
  sg13g2_inv_1 last (.A(n2), .Y(s[0]));
  sg13g2_inv_1 short (.A(a[1]), .Y(s[1]));
endmodule
