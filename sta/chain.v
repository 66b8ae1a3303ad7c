// Timed-path chain of xnor2_1, nor4_2, a221oi_1 and mux4_1, once to out and twice to out_long.
module chain (in, out, out_long);
  input in;
  output out;
  output out_long;

  wire s1, s2, s3;
  wire l1, l2, l3, l4, l5, l6, l7;

  // SIDE INPUTS
  // xnor2 B=1 passes A, and it is the slower of the two side states for both edges.
  // nor4 B=C=D=0 is its only sensitising state.
  // a221oi A2=1, C1=0 with B1=1, B2=0 is the slowest of its three sensitising
  // states for the rising output (one B pFET conducts, and net4 hangs on Y
  // through B1's nFET), so both its own when arc and the unconditional arc
  // take their rising table from this state.
  // mux4 S0=S1=0 selects A0, and A1..A3 tied low do not move the A0 delay.

  // SHORT CHAIN
  sg13g2_xnor2_1  s_xnor2  (.A(in), .B(1'b1), .Y(s1));
  sg13g2_nor4_2   s_nor4   (.A(s1), .B(1'b0), .C(1'b0), .D(1'b0), .Y(s2));
  sg13g2_a221oi_1 s_a221oi (.A1(s2), .A2(1'b1), .B1(1'b1), .B2(1'b0), .C1(1'b0), .Y(s3));
  sg13g2_mux4_1   s_mux4   (.A0(s3), .A1(1'b0), .A2(1'b0), .A3(1'b0), .S0(1'b0), .S1(1'b0), .X(out));

  // LONG CHAIN
  sg13g2_xnor2_1  l_xnor2_1  (.A(in), .B(1'b1), .Y(l1));
  sg13g2_nor4_2   l_nor4_1   (.A(l1), .B(1'b0), .C(1'b0), .D(1'b0), .Y(l2));
  sg13g2_a221oi_1 l_a221oi_1 (.A1(l2), .A2(1'b1), .B1(1'b1), .B2(1'b0), .C1(1'b0), .Y(l3));
  sg13g2_mux4_1   l_mux4_1   (.A0(l3), .A1(1'b0), .A2(1'b0), .A3(1'b0), .S0(1'b0), .S1(1'b0), .X(l4));
  sg13g2_xnor2_1  l_xnor2_2  (.A(l4), .B(1'b1), .Y(l5));
  sg13g2_nor4_2   l_nor4_2   (.A(l5), .B(1'b0), .C(1'b0), .D(1'b0), .Y(l6));
  sg13g2_a221oi_1 l_a221oi_2 (.A1(l6), .A2(1'b1), .B1(1'b1), .B2(1'b0), .C1(1'b0), .Y(l7));
  sg13g2_mux4_1   l_mux4_2   (.A0(l7), .A1(1'b0), .A2(1'b0), .A3(1'b0), .S0(1'b0), .S1(1'b0), .X(out_long));
endmodule
