/* Block comment
   over two lines */
library (features) {
  define (probearc_vmin, timing, float);
  delay_model : table_lookup; /* after an attribute */
  capacitive_load_unit (1, pf);
  comment : "a, b, and c";
  nom_voltage : -1.5e-3;
  long_text : "first part \
second part";
  lu_table_template (shape_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("1, 2, 3");
  }
  cell (c1) {
    area : 1.5;
    ff (IQ, IQN) {
      next_state : "D";
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (shape_2x3) {
          values ( \
            "1, 2, 3", \
            "4, 5, 6" \
          );
        }
      }
    }
  }
}
