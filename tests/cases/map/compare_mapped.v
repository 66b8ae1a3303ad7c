module buffer_design (a, b, c, y, z, copy);
  input a;
  input b;
  input c;
  output y;
  output z;
  output copy;
  wire z_n;

  sg13g2_nand2_1 _0_ (.A(a), .B(b), .Y(y));
  sg13g2_nand2_1 _1_ (.A(a), .B(c), .Y(z_n));
  sg13g2_inv_1 _2_ (.A(z_n), .Y(z));
  sg13g2_buf_1 _3_ (.A(a), .X(copy));
endmodule
