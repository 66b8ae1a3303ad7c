// Small block for an inverter, a two-input NAND and a buffer.
module buffer_design (
  input  a,
  input  b,
  input  c,
  output y,
  output z,
  output copy
);

  assign y    = ~(a & b);
  assign z    = a & c;
  assign copy = a;

endmodule
