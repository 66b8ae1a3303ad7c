// Inverter that feeds only a three-state buffer, which extract replaces with this cell.
module sg13g2_einvn_8 (input A, input TE_B, output Z);
  wire inverted;

  sg13g2_inv_1 inverter (.A(A), .Y(inverted));
  sg13g2_ebufn_2 driver (.A(inverted), .TE_B(TE_B), .Z(Z));
endmodule
