library (chain_cells) {
  cell (sg13g2_xnor2_1) {
    pin (Y) { direction : output; function : "!(A^B)"; }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
  }
  cell (sg13g2_nor4_2) {
    pin (Y) { direction : output; function : "!(A+B+C+D)"; }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (C) { direction : input; }
    pin (D) { direction : input; }
  }
  cell (sg13g2_a221oi_1) {
    pin (Y) { direction : output; function : "!((A1*A2)+(B1*B2)+C1)"; }
    pin (A1) { direction : input; }
    pin (A2) { direction : input; }
    pin (B1) { direction : input; }
    pin (B2) { direction : input; }
    pin (C1) { direction : input; }
  }
  cell (sg13g2_mux4_1) {
    pin (X) { direction : output; function : "(A0*(!S0*!S1))+(A1*(S0*!S1))+(A2*(!S0*S1))+(A3*(S0*S1))"; }
    pin (A0) { direction : input; }
    pin (A1) { direction : input; }
    pin (A2) { direction : input; }
    pin (A3) { direction : input; }
    pin (S0) { direction : input; }
    pin (S1) { direction : input; }
  }
  cell (sg13g2_inv_1) {
    pin (Y) { direction : output; function : "!A"; }
    pin (A) { direction : input; }
  }
  cell (sg13g2_nand2_1) {
    pin (Y) { direction : output; function : "!(A&B)"; }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
  }
  cell (sg13g2_ebufn_2) {
    pin (Z) { direction : output; function : "A"; three_state : "TE_B"; }
    pin (A) { direction : input; }
    pin (TE_B) { direction : input; }
  }
  cell (sg13g2_einvn_8) {
    pin (Z) { direction : output; function : "!(A)"; three_state : "TE_B"; }
    pin (A) { direction : input; }
    pin (TE_B) { direction : input; }
  }
}
