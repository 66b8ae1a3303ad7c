// A NAND and a NOR on the path from a to y, with a tri-state buffer loading the NAND's output.
module three_gates (a, b, c, d, e, drive_n, y, bus);
  input a, b, c, d, e, drive_n;
  output y, bus;
  wire n1;

  sg13g2_nand2_1 g1 (.A(a), .B(b), .Y(n1));
  sg13g2_nor4_2 g2 (.A(n1), .B(c), .C(d), .D(e), .Y(y));
  sg13g2_ebufn_2 g3 (.A(n1), .TE_B(drive_n), .Z(bus));
endmodule
