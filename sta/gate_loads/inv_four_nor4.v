// in, inv_1, inv_1 into the A pins of four nor4_2 (B=C=D=0), whose outputs are open.
// The end net is the output port out, whose load is the cell inputs on it alone.
module inv_four_nor4 (in, out);
  input in;
  output out;
  wire n1;

  sg13g2_inv_1 u1 (.A(in), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(out));
  sg13g2_nor4_2 l1 (.A(out), .B(1'b0), .C(1'b0), .D(1'b0), .Y());
  sg13g2_nor4_2 l2 (.A(out), .B(1'b0), .C(1'b0), .D(1'b0), .Y());
  sg13g2_nor4_2 l3 (.A(out), .B(1'b0), .C(1'b0), .D(1'b0), .Y());
  sg13g2_nor4_2 l4 (.A(out), .B(1'b0), .C(1'b0), .D(1'b0), .Y());
endmodule
