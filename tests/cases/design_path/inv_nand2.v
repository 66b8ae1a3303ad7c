// An inverter and two NAND gates on the path from a to y, with a third NAND loading the inverter's output.
module inv_nand2 (a, b, c, d, y, z);
  input a, b, c, d;
  output y, z;
  wire n1, n2;

  sg13g2_inv_1 u1 (.A(a), .Y(n1));
  sg13g2_nand2_1 u2 (.A(n1), .B(b), .Y(n2));
  sg13g2_nand2_1 u3 (.A(n2), .B(c), .Y(y));
  sg13g2_nand2_1 u4 (.A(d), .B(n1), .Y(z));
endmodule
