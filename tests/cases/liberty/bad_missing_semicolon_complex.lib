library (semicolon) {
  lu_table_template (shape_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2")
    index_2 ("1, 2, 3");
  }
}
