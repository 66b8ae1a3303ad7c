// in, inv_1, enabled ebufn_2 into the S0 pins of four mux4_1 (A0=0, A1=1, A2=A3=0, S1=0), whose outputs are open.
// The end net is the output port out, whose load is the cell inputs on it alone.
module ebufn_four_mux4_select (in, out);
  input in;
  output out;
  wire n1;

  sg13g2_inv_1 u1 (.A(in), .Y(n1));
  sg13g2_ebufn_2 u2 (.A(n1), .TE_B(1'b0), .Z(out));
  sg13g2_mux4_1 l1 (.A0(1'b0), .A1(1'b1), .A2(1'b0), .A3(1'b0), .S0(out), .S1(1'b0), .X());
  sg13g2_mux4_1 l2 (.A0(1'b0), .A1(1'b1), .A2(1'b0), .A3(1'b0), .S0(out), .S1(1'b0), .X());
  sg13g2_mux4_1 l3 (.A0(1'b0), .A1(1'b1), .A2(1'b0), .A3(1'b0), .S0(out), .S1(1'b0), .X());
  sg13g2_mux4_1 l4 (.A0(1'b0), .A1(1'b1), .A2(1'b0), .A3(1'b0), .S0(out), .S1(1'b0), .X());
endmodule
