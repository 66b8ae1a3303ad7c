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
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 3.0");
    index_2 ("0.001, 0.02, 0.08");
  }
  cell (sg13g2_ebufn_2) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
      max_transition : 2.5074;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.005;
      rise_capacitance : 0.005;
      fall_capacitance : 0.005;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.0055;
      rise_capacitance : 0.004;
      fall_capacitance : 0.007;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x3) {
          index_1 ("0.05, 3.0");
          index_2 ("0.004, 0.02, 0.08");
          values ( \
            "0.094, 0.142, 0.322", \
            "0.212, 0.26, 0.44" \
          );
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.05, 3.0");
          index_2 ("0.007, 0.02, 0.08");
          values ( \
            "0.11, 0.1425, 0.2925", \
            "0.2575, 0.29, 0.44" \
          );
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.05, 3.0");
          index_2 ("0.004, 0.02, 0.08");
          values ( \
            "0.036, 0.1, 0.34", \
            "0.136, 0.2, 0.44" \
          );
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.05, 3.0");
          index_2 ("0.007, 0.02, 0.08");
          values ( \
            "0.0325, 0.065, 0.215", \
            "0.1325, 0.165, 0.315" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_2x3) {
          index_1 ("0.05, 3.0");
          index_2 ("0.004, 0.02, 0.08");
          values ( \
            "0.057, 0.105, 0.285", \
            "-0.238, -0.19, -0.01" \
          );
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.05, 3.0");
          index_2 ("0.007, 0.02, 0.08");
          values ( \
            "0.1055, 0.151, 0.361", \
            "0.1645, 0.21, 0.42" \
          );
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.05, 3.0");
          index_2 ("0.004, 0.02, 0.08");
          values ( \
            "0.036, 0.1, 0.34", \
            "0.136, 0.2, 0.44" \
          );
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.05, 3.0");
          index_2 ("0.007, 0.02, 0.08");
          values ( \
            "0.0325, 0.065, 0.215", \
            "0.1325, 0.165, 0.315" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_2x3) {
          index_1 ("0.05, 3.0");
          index_2 ("0.004, 0.02, 0.08");
          values ( \
            "0.07, 0.07, 0.07", \
            "0.07, 0.07, 0.07" \
          );
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.05, 3.0");
          index_2 ("0.007, 0.02, 0.08");
          values ( \
            "0.03, 0.03, 0.03", \
            "0.03, 0.03, 0.03" \
          );
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.05, 3.0");
          index_2 ("0.004, 0.02, 0.08");
          values ( \
            "0.07, 0.07, 0.07", \
            "0.07, 0.07, 0.07" \
          );
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.05, 3.0");
          index_2 ("0.007, 0.02, 0.08");
          values ( \
            "0.03, 0.03, 0.03", \
            "0.03, 0.03, 0.03" \
          );
        }
      }
    }
  }
}
