library (near_buffer_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.001, 0.1");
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
  cell (sg13g2_buf_2) {
    area : 3.0;
    dont_use : true;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }
  cell (buffer_with_spare) {
    area : 3.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }
  cell (buffer_three_state) {
    area : 3.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
      three_state : "!A";
    }
  }
  cell (buffer_held) {
    area : 3.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    latch (IQ,IQN) {
      enable : "A";
      data_in : "A";
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }
}
