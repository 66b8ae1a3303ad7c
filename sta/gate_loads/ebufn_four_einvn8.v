// in, inv_1, enabled ebufn_2 (TE_B=0) into the A pins of four enabled einvn_8, whose outputs are open.
// The end net is the output port out, whose load is the cell inputs on it alone.
module ebufn_four_einvn8 (in, out);
  input in;
  output out;
  wire n1;

  sg13g2_inv_1 u1 (.A(in), .Y(n1));
  sg13g2_ebufn_2 u2 (.A(n1), .TE_B(1'b0), .Z(out));
  sg13g2_einvn_8 l1 (.A(out), .TE_B(1'b0), .Z());
  sg13g2_einvn_8 l2 (.A(out), .TE_B(1'b0), .Z());
  sg13g2_einvn_8 l3 (.A(out), .TE_B(1'b0), .Z());
  sg13g2_einvn_8 l4 (.A(out), .TE_B(1'b0), .Z());
endmodule
