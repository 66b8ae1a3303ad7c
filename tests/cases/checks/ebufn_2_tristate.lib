library (probearc_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  default_max_transition : 2.5074;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_template_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.04371429, 0.08642857, 0.1291429, 0.1718571, 0.2145714, 0.2572857, 0.3");
  }
  lu_table_template (delay_template_8x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3741429, 0.7296857, 1.085229, 1.440771, 1.796314, 2.151857, 2.5074");
    index_2 ("0.001, 0.04371429, 0.08642857, 0.1291429, 0.1718571, 0.2145714, 0.2572857, 0.3");
  }
  lu_table_template (delay_template_8x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3741429, 0.7296857, 1.085229, 1.440771, 1.796314, 2.151857, 2.5074");
    index_2 ("0.001, 0.038375, 0.07575, 0.113125, 0.1505, 0.187875, 0.22525, 0.262625, 0.3");
  }
  lu_table_template (delay_template_10x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.2951333, 0.5716667, 0.8482, 1.124733, 1.401267, 1.6778, 1.954333, 2.230867, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_template_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.2951333, 0.5716667, 0.8482, 1.124733, 1.401267, 1.6778, 1.954333, 2.230867, 2.5074");
    index_2 ("0.001, 0.04371429, 0.08642857, 0.1291429, 0.1718571, 0.2145714, 0.2572857, 0.3");
  }
  lu_table_template (delay_template_10x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.2951333, 0.5716667, 0.8482, 1.124733, 1.401267, 1.6778, 1.954333, 2.230867, 2.5074");
    index_2 ("0.001, 0.038375, 0.07575, 0.113125, 0.1505, 0.187875, 0.22525, 0.262625, 0.3");
  }
  lu_table_template (delay_template_11x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.26748, 0.51636, 0.76524, 1.01412, 1.263, 1.51188, 1.76076, 2.00964, 2.25852, 2.5074");
    index_2 ("0.001, 0.04371429, 0.08642857, 0.1291429, 0.1718571, 0.2145714, 0.2572857, 0.3");
  }
  lu_table_template (delay_template_11x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.26748, 0.51636, 0.76524, 1.01412, 1.263, 1.51188, 1.76076, 2.00964, 2.25852, 2.5074");
    index_2 ("0.001, 0.038375, 0.07575, 0.113125, 0.1505, 0.187875, 0.22525, 0.262625, 0.3");
  }
  lu_table_template (delay_template_11x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.26748, 0.51636, 0.76524, 1.01412, 1.263, 1.51188, 1.76076, 2.00964, 2.25852, 2.5074");
    index_2 ("0.001, 0.03422222, 0.06744444, 0.1006667, 0.1338889, 0.1671111, 0.2003333, 0.2335556, 0.2667778, 0.3");
  }
  lu_table_template (delay_template_12x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.2448545, 0.4711091, 0.6973636, 0.9236182, 1.149873, 1.376127, 1.602382, 1.828636, 2.054891, 2.281145, 2.5074");
    index_2 ("0.001, 0.0309, 0.0608, 0.0907, 0.1206, 0.1505, 0.1804, 0.2103, 0.2402, 0.2701, 0.3");
  }
  cell (sg13g2_ebufn_2) {
    area : 18.144;
    pin (A) {
      direction : input;
    }
    pin (TE_B) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.005;
      rise_capacitance : 0.005;
      fall_capacitance : 0.005;
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.005, 0.0234");
          values ( \
            "0.1176, 0.1176", \
            "0.1176, 0.1176" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.005, 0.0234");
          values ( \
            "0.0545791, 0.0545791", \
            "0.0545791, 0.0545791" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.005, 0.0234");
          values ( \
            "0.114355, 0.114355", \
            "0.114355, 0.114355" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.005, 0.0234");
          values ( \
            "0.0399417, 0.0399417", \
            "0.0399417, 0.0399417" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.005, 0.0234");
          values ( \
            "0.0674073, 0.0674073", \
            "0.0674073, 0.0674073" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.005, 0.0234");
          values ( \
            "0.0214291, 0.0214291", \
            "0.0214291, 0.0214291" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.005, 0.0234");
          values ( \
            "0.0262581, 0.0262581", \
            "0.0262581, 0.0262581" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.005, 0.0234");
          values ( \
            "0.0517847, 0.0517847", \
            "0.0517847, 0.0517847" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.005, 0.0234");
          values ( \
            "0.0836775, 0.0836775", \
            "0.0836775, 0.0836775" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.005, 0.0234");
          values ( \
            "0.0575036, 0.0575036", \
            "0.0575036, 0.0575036" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.005, 0.0234");
          values ( \
            "0.0993541, 0.0993541", \
            "0.0993541, 0.0993541" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.005, 0.0234");
          values ( \
            "0.0398619, 0.0398619", \
            "0.0398619, 0.0398619" \
          );
        }
      }
    }
  }
}
