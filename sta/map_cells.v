// Techmap rules from Yosys gate cells to cells of our library.
module \$_TBUF_ (input A, input E, output Y);
  wire disable_n;

  // The cell's enable is active low. ABC later folds this inverter into the
  // logic that drives E.
  \$_NOT_ enable_invert (.A(E), .Y(disable_n));
  sg13g2_ebufn_2 _TECHMAP_REPLACE_ (.A(A), .TE_B(disable_n), .Z(Y));
endmodule

module \$_MUX4_ (input A, input B, input C, input D, input S, input T, output Y);
  sg13g2_mux4_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .A2(C), .A3(D), .S0(S), .S1(T), .X(Y));
endmodule
