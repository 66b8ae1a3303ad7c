// in, inv_1, then eight nor4_2 chained through their D pins (A=B=C=0), each path net with a fanout of six.
// Every path net after the first stage also drives five more copies of its
// next stage, tied as the path stage and with their outputs open, and the end
// net out drives the D pins of six nor4_2.
module nor4_d_chain_fanout6 (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7, n8;

  sg13g2_inv_1 inv (.A(in), .Y(n1));
  sg13g2_nor4_2 nor1 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n1), .Y(n2));
  sg13g2_nor4_2 nor1_copy1 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n1), .Y());
  sg13g2_nor4_2 nor1_copy2 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n1), .Y());
  sg13g2_nor4_2 nor1_copy3 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n1), .Y());
  sg13g2_nor4_2 nor1_copy4 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n1), .Y());
  sg13g2_nor4_2 nor1_copy5 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n1), .Y());
  sg13g2_nor4_2 nor2 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n2), .Y(n3));
  sg13g2_nor4_2 nor2_copy1 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n2), .Y());
  sg13g2_nor4_2 nor2_copy2 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n2), .Y());
  sg13g2_nor4_2 nor2_copy3 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n2), .Y());
  sg13g2_nor4_2 nor2_copy4 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n2), .Y());
  sg13g2_nor4_2 nor2_copy5 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n2), .Y());
  sg13g2_nor4_2 nor3 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n3), .Y(n4));
  sg13g2_nor4_2 nor3_copy1 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n3), .Y());
  sg13g2_nor4_2 nor3_copy2 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n3), .Y());
  sg13g2_nor4_2 nor3_copy3 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n3), .Y());
  sg13g2_nor4_2 nor3_copy4 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n3), .Y());
  sg13g2_nor4_2 nor3_copy5 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n3), .Y());
  sg13g2_nor4_2 nor4 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n4), .Y(n5));
  sg13g2_nor4_2 nor4_copy1 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n4), .Y());
  sg13g2_nor4_2 nor4_copy2 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n4), .Y());
  sg13g2_nor4_2 nor4_copy3 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n4), .Y());
  sg13g2_nor4_2 nor4_copy4 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n4), .Y());
  sg13g2_nor4_2 nor4_copy5 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n4), .Y());
  sg13g2_nor4_2 nor5 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n5), .Y(n6));
  sg13g2_nor4_2 nor5_copy1 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n5), .Y());
  sg13g2_nor4_2 nor5_copy2 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n5), .Y());
  sg13g2_nor4_2 nor5_copy3 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n5), .Y());
  sg13g2_nor4_2 nor5_copy4 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n5), .Y());
  sg13g2_nor4_2 nor5_copy5 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n5), .Y());
  sg13g2_nor4_2 nor6 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n6), .Y(n7));
  sg13g2_nor4_2 nor6_copy1 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n6), .Y());
  sg13g2_nor4_2 nor6_copy2 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n6), .Y());
  sg13g2_nor4_2 nor6_copy3 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n6), .Y());
  sg13g2_nor4_2 nor6_copy4 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n6), .Y());
  sg13g2_nor4_2 nor6_copy5 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n6), .Y());
  sg13g2_nor4_2 nor7 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n7), .Y(n8));
  sg13g2_nor4_2 nor7_copy1 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n7), .Y());
  sg13g2_nor4_2 nor7_copy2 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n7), .Y());
  sg13g2_nor4_2 nor7_copy3 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n7), .Y());
  sg13g2_nor4_2 nor7_copy4 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n7), .Y());
  sg13g2_nor4_2 nor7_copy5 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n7), .Y());
  sg13g2_nor4_2 nor8 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n8), .Y(out));
  sg13g2_nor4_2 nor8_copy1 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n8), .Y());
  sg13g2_nor4_2 nor8_copy2 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n8), .Y());
  sg13g2_nor4_2 nor8_copy3 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n8), .Y());
  sg13g2_nor4_2 nor8_copy4 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n8), .Y());
  sg13g2_nor4_2 nor8_copy5 (.A(1'b0), .B(1'b0), .C(1'b0), .D(n8), .Y());
  sg13g2_nor4_2 end_load1 (.A(1'b0), .B(1'b0), .C(1'b0), .D(out), .Y());
  sg13g2_nor4_2 end_load2 (.A(1'b0), .B(1'b0), .C(1'b0), .D(out), .Y());
  sg13g2_nor4_2 end_load3 (.A(1'b0), .B(1'b0), .C(1'b0), .D(out), .Y());
  sg13g2_nor4_2 end_load4 (.A(1'b0), .B(1'b0), .C(1'b0), .D(out), .Y());
  sg13g2_nor4_2 end_load5 (.A(1'b0), .B(1'b0), .C(1'b0), .D(out), .Y());
  sg13g2_nor4_2 end_load6 (.A(1'b0), .B(1'b0), .C(1'b0), .D(out), .Y());
endmodule
