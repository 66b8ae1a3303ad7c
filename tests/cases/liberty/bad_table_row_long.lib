library (row_long) {
  lu_table_template (shape_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("1, 2, 3");
  }
  cell (c1) {
    area : 1;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (shape_2x3) {
          values ( \
            "1, 2, 3", \
            "4, 5, 6, 7" \
          );
        }
      }
    }
  }
}
