// Register, which no cell of our library can hold.
module register_design (
  input      clock,
  input      d,
  output reg q
);

  always @(posedge clock) q <= d;

endmodule
