// The six release cells without a three-state output, in the order of
// sta/chain.txt, each path net with a fanout of four, so that a library
// without ebufn_2 and einvn_8 (fast_1p65V_m40C) still has a chain here.
// Every path net after the first stage also drives three more copies of its
// next stage, tied as the path stage and with their outputs open, and the end
// net out drives the A pins of four inv_1. Side inputs are tied as in
// sta/chain.txt.
module combinational_chain_fanout4 (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5;

  sg13g2_xnor2_1 xnor2 (.A(in), .B(1'b1), .Y(n1));
  sg13g2_nor4_2 nor4 (.A(n1), .B(1'b0), .C(1'b0), .D(1'b0), .Y(n2));
  sg13g2_nor4_2 nor4_copy1 (.A(n1), .B(1'b0), .C(1'b0), .D(1'b0), .Y());
  sg13g2_nor4_2 nor4_copy2 (.A(n1), .B(1'b0), .C(1'b0), .D(1'b0), .Y());
  sg13g2_nor4_2 nor4_copy3 (.A(n1), .B(1'b0), .C(1'b0), .D(1'b0), .Y());
  sg13g2_a221oi_1 a221oi (.A1(n2), .A2(1'b1), .B1(1'b1), .B2(1'b0), .C1(1'b0), .Y(n3));
  sg13g2_a221oi_1 a221oi_copy1 (.A1(n2), .A2(1'b1), .B1(1'b1), .B2(1'b0), .C1(1'b0), .Y());
  sg13g2_a221oi_1 a221oi_copy2 (.A1(n2), .A2(1'b1), .B1(1'b1), .B2(1'b0), .C1(1'b0), .Y());
  sg13g2_a221oi_1 a221oi_copy3 (.A1(n2), .A2(1'b1), .B1(1'b1), .B2(1'b0), .C1(1'b0), .Y());
  sg13g2_mux4_1 mux4 (.A0(n3), .A1(1'b0), .A2(1'b0), .A3(1'b0), .S0(1'b0), .S1(1'b0), .X(n4));
  sg13g2_mux4_1 mux4_copy1 (.A0(n3), .A1(1'b0), .A2(1'b0), .A3(1'b0), .S0(1'b0), .S1(1'b0), .X());
  sg13g2_mux4_1 mux4_copy2 (.A0(n3), .A1(1'b0), .A2(1'b0), .A3(1'b0), .S0(1'b0), .S1(1'b0), .X());
  sg13g2_mux4_1 mux4_copy3 (.A0(n3), .A1(1'b0), .A2(1'b0), .A3(1'b0), .S0(1'b0), .S1(1'b0), .X());
  sg13g2_nand2_1 nand2 (.A(n4), .B(1'b1), .Y(n5));
  sg13g2_nand2_1 nand2_copy1 (.A(n4), .B(1'b1), .Y());
  sg13g2_nand2_1 nand2_copy2 (.A(n4), .B(1'b1), .Y());
  sg13g2_nand2_1 nand2_copy3 (.A(n4), .B(1'b1), .Y());
  sg13g2_inv_1 inv (.A(n5), .Y(out));
  sg13g2_inv_1 inv_copy1 (.A(n5), .Y());
  sg13g2_inv_1 inv_copy2 (.A(n5), .Y());
  sg13g2_inv_1 inv_copy3 (.A(n5), .Y());
  sg13g2_inv_1 end_load1 (.A(out), .Y());
  sg13g2_inv_1 end_load2 (.A(out), .Y());
  sg13g2_inv_1 end_load3 (.A(out), .Y());
  sg13g2_inv_1 end_load4 (.A(out), .Y());
endmodule
