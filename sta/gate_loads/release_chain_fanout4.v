// The eight release cells in the order of sta/chain.txt, each path net with a fanout of four.
// Every path net after the first stage also drives three more copies of its
// next stage, tied as the path stage and with their outputs open, and the end
// net out drives the A pins of four inv_1. Side inputs are tied as in
// sta/chain.txt.
module release_chain_fanout4 (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7;

  sg13g2_xnor2_1 xnor2 (.A(in), .B(1'b1), .Y(n1));
  sg13g2_ebufn_2 ebufn2 (.A(n1), .TE_B(1'b0), .Z(n2));
  sg13g2_ebufn_2 ebufn2_copy1 (.A(n1), .TE_B(1'b0), .Z());
  sg13g2_ebufn_2 ebufn2_copy2 (.A(n1), .TE_B(1'b0), .Z());
  sg13g2_ebufn_2 ebufn2_copy3 (.A(n1), .TE_B(1'b0), .Z());
  sg13g2_nor4_2 nor4 (.A(n2), .B(1'b0), .C(1'b0), .D(1'b0), .Y(n3));
  sg13g2_nor4_2 nor4_copy1 (.A(n2), .B(1'b0), .C(1'b0), .D(1'b0), .Y());
  sg13g2_nor4_2 nor4_copy2 (.A(n2), .B(1'b0), .C(1'b0), .D(1'b0), .Y());
  sg13g2_nor4_2 nor4_copy3 (.A(n2), .B(1'b0), .C(1'b0), .D(1'b0), .Y());
  sg13g2_einvn_8 einvn8 (.A(n3), .TE_B(1'b0), .Z(n4));
  sg13g2_einvn_8 einvn8_copy1 (.A(n3), .TE_B(1'b0), .Z());
  sg13g2_einvn_8 einvn8_copy2 (.A(n3), .TE_B(1'b0), .Z());
  sg13g2_einvn_8 einvn8_copy3 (.A(n3), .TE_B(1'b0), .Z());
  sg13g2_a221oi_1 a221oi (.A1(n4), .A2(1'b1), .B1(1'b1), .B2(1'b0), .C1(1'b0), .Y(n5));
  sg13g2_a221oi_1 a221oi_copy1 (.A1(n4), .A2(1'b1), .B1(1'b1), .B2(1'b0), .C1(1'b0), .Y());
  sg13g2_a221oi_1 a221oi_copy2 (.A1(n4), .A2(1'b1), .B1(1'b1), .B2(1'b0), .C1(1'b0), .Y());
  sg13g2_a221oi_1 a221oi_copy3 (.A1(n4), .A2(1'b1), .B1(1'b1), .B2(1'b0), .C1(1'b0), .Y());
  sg13g2_mux4_1 mux4 (.A0(n5), .A1(1'b0), .A2(1'b0), .A3(1'b0), .S0(1'b0), .S1(1'b0), .X(n6));
  sg13g2_mux4_1 mux4_copy1 (.A0(n5), .A1(1'b0), .A2(1'b0), .A3(1'b0), .S0(1'b0), .S1(1'b0), .X());
  sg13g2_mux4_1 mux4_copy2 (.A0(n5), .A1(1'b0), .A2(1'b0), .A3(1'b0), .S0(1'b0), .S1(1'b0), .X());
  sg13g2_mux4_1 mux4_copy3 (.A0(n5), .A1(1'b0), .A2(1'b0), .A3(1'b0), .S0(1'b0), .S1(1'b0), .X());
  sg13g2_nand2_1 nand2 (.A(n6), .B(1'b1), .Y(n7));
  sg13g2_nand2_1 nand2_copy1 (.A(n6), .B(1'b1), .Y());
  sg13g2_nand2_1 nand2_copy2 (.A(n6), .B(1'b1), .Y());
  sg13g2_nand2_1 nand2_copy3 (.A(n6), .B(1'b1), .Y());
  sg13g2_inv_1 inv (.A(n7), .Y(out));
  sg13g2_inv_1 inv_copy1 (.A(n7), .Y());
  sg13g2_inv_1 inv_copy2 (.A(n7), .Y());
  sg13g2_inv_1 inv_copy3 (.A(n7), .Y());
  sg13g2_inv_1 end_load1 (.A(out), .Y());
  sg13g2_inv_1 end_load2 (.A(out), .Y());
  sg13g2_inv_1 end_load3 (.A(out), .Y());
  sg13g2_inv_1 end_load4 (.A(out), .Y());
endmodule
