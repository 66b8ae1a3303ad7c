// in, inv_1, inv_1 into the A pins of two enabled einvn_8 (TE_B=0), whose outputs are open.
// The end net is the output port out, whose load is the cell inputs on it alone.
module inv_two_einvn8 (in, out);
  input in;
  output out;
  wire n1;

  sg13g2_inv_1 u1 (.A(in), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(out));
  sg13g2_einvn_8 l1 (.A(out), .TE_B(1'b0), .Z());
  sg13g2_einvn_8 l2 (.A(out), .TE_B(1'b0), .Z());
endmodule
