// A made-up design for tests/test_adders_sta.py: sg13g2_nor3_1 has no library there, so OpenSTA links it as a black box and must warn.
module black_box (a, s);
  input [1:0] a;
  output [1:0] s;
  wire n1;
  sg13g2_inv_1 first (.A(a[0]), .Y(n1));
  sg13g2_nor3_1 box (.A(n1), .B(a[1]), .C(a[1]), .Y(s[0]));
  sg13g2_inv_1 short (.A(a[1]), .Y(s[1]));
endmodule
