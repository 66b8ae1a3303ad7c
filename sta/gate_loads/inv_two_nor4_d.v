// in, inv_1, inv_1 into the D pins of two nor4_2 (A=B=C=0), whose outputs are open.
// The end net is the output port out, whose load is the cell inputs on it alone.
module inv_two_nor4_d (in, out);
  input in;
  output out;
  wire n1;

  sg13g2_inv_1 u1 (.A(in), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(out));
  sg13g2_nor4_2 l1 (.A(1'b0), .B(1'b0), .C(1'b0), .D(out), .Y());
  sg13g2_nor4_2 l2 (.A(1'b0), .B(1'b0), .C(1'b0), .D(out), .Y());
endmodule
