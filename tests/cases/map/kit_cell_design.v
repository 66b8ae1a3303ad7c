// Buffer instantiated from the kit, which our library lacks.
module kit_cell_design (
  input  a,
  output y
);

  sg13g2_buf_1 buffer (.A(a), .X(y));

endmodule
