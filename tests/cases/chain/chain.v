// The six-stage chain of issues 12 and 13, every stage output also driving two unloaded inv_1.
module chain (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5;

  // STAGES
  sg13g2_inv_1 stage1 (.A(in), .Y(n1));
  sg13g2_nand2_2 stage2 (.A(n1), .B(1'b1), .Y(n2));
  sg13g2_inv_1 stage3 (.A(n2), .Y(n3));
  sg13g2_nand2_2 stage4 (.A(1'b1), .B(n3), .Y(n4));
  sg13g2_inv_1 stage5 (.A(n4), .Y(n5));
  sg13g2_inv_1 stage6 (.A(n5), .Y(out));

  // EXTRA FANOUT
  sg13g2_inv_1 load1a (.A(n1), .Y());
  sg13g2_inv_1 load1b (.A(n1), .Y());
  sg13g2_inv_1 load2a (.A(n2), .Y());
  sg13g2_inv_1 load2b (.A(n2), .Y());
  sg13g2_inv_1 load3a (.A(n3), .Y());
  sg13g2_inv_1 load3b (.A(n3), .Y());
  sg13g2_inv_1 load4a (.A(n4), .Y());
  sg13g2_inv_1 load4b (.A(n4), .Y());
  sg13g2_inv_1 load5a (.A(n5), .Y());
  sg13g2_inv_1 load5b (.A(n5), .Y());
  sg13g2_inv_1 load6a (.A(out), .Y());
  sg13g2_inv_1 load6b (.A(out), .Y());
endmodule
