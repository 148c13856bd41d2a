// An 8-bit behavioural adder that Yosys maps onto a corner library with ABC.
module small_adder (a, b, s, co);
  input [7:0] a;
  input [7:0] b;
  output [7:0] s;
  output co;
  assign {co, s} = a + b;
endmodule
