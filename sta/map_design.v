// Small combinational block whose logic needs every cell of the release library.
module map_design (
  input        a,
  input        b,
  input        c,
  input        d,
  input        e,
  input  [3:0] data,
  input  [1:0] select,
  input        drive,
  input        drive_n,          // bus enable, active low
  output       same,
  output       none,
  output       aoi,
  output       both_n,
  output       e_n,
  output       chosen,
  output       bus,
  output       bus_n
);

  assign same   = ~(a ^ b);
  assign none   = ~(a | b | c | d);
  assign aoi    = ~((a & b) | (c & d) | e);
  assign both_n = ~(c & e);
  assign e_n    = ~e;
  assign chosen = data[select];

  // BUS DRIVERS
  assign bus   = drive_n ? 1'bz : drive;
  assign bus_n = drive_n ? 1'bz : ~drive;

endmodule
