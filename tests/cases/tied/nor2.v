// sg13g2_a21oi_1 used as a NOR2 of A1 and B1, with A2 tied high.
module nor2 (a, b, y);
  input a, b;
  output y;

  sg13g2_a21oi_1 gate (.A1(a), .A2(1'b1), .B1(b), .Y(y));
endmodule
