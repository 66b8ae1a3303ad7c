// in, inv_1, nand2_1 (B=1) into the A pins of eight inv_1, whose outputs are open.
// The end net is the output port out, whose load is the cell inputs on it alone.
module nand2_eight_inv (in, out);
  input in;
  output out;
  wire n1;

  sg13g2_inv_1 u1 (.A(in), .Y(n1));
  sg13g2_nand2_1 u2 (.A(n1), .B(1'b1), .Y(out));
  sg13g2_inv_1 l1 (.A(out), .Y());
  sg13g2_inv_1 l2 (.A(out), .Y());
  sg13g2_inv_1 l3 (.A(out), .Y());
  sg13g2_inv_1 l4 (.A(out), .Y());
  sg13g2_inv_1 l5 (.A(out), .Y());
  sg13g2_inv_1 l6 (.A(out), .Y());
  sg13g2_inv_1 l7 (.A(out), .Y());
  sg13g2_inv_1 l8 (.A(out), .Y());
endmodule
