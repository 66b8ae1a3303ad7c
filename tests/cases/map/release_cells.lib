library (release_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.001, 0.1");
  }
  cell (sg13g2_xnor2_1) {
    area : 3.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "(A&B)|(!A&!B)";
    }
  }
  cell (sg13g2_nor4_2) {
    area : 4.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (C) {
      direction : input;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B|C|D)";
    }
  }
  cell (sg13g2_a221oi_1) {
    area : 3.0;
    pin (A1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B2) {
      direction : input;
      capacitance : 0.002;
    }
    pin (C1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|(B1&B2)|C1)";
    }
  }
  cell (sg13g2_mux4_1) {
    area : 7.0;
    pin (A0) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A3) {
      direction : input;
      capacitance : 0.002;
    }
    pin (S0) {
      direction : input;
      capacitance : 0.002;
    }
    pin (S1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "(A0&!S0&!S1)|(A1&S0&!S1)|(A2&!S0&S1)|(A3&S0&S1)";
    }
  }
  cell (sg13g2_inv_1) {
    area : 1.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (sg13g2_nand2_1) {
    area : 1.5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
  cell (sg13g2_ebufn_2) {
    area : 4.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
    }
  }
  cell (sg13g2_einvn_8) {
    area : 8.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
    }
  }
}
