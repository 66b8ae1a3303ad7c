cell (sg13g2_inv_1) {
  area : 5.4432;
  pin (A) {
    direction : input;
    capacitance : 0.003747496;
    rise_capacitance : 0.003748608;
    fall_capacitance : 0.003746383;
    max_transition : 2.5074;
  }
  pin (Y) {
    direction : output;
    function : "!A";
    max_capacitance : 0.624;
    timing () {
      related_pin : "A";
      timing_sense : negative_unate;
      timing_type : combinational;
      cell_rise (delay_template_2x2) {
        index_1 ("0.0963, 0.174");
        index_2 ("0.005219878, 0.009054833");
        values ( \
          "0.0616382, 0.0754308", \
          "0.0807772, 0.100383" \
        );
      }
      rise_transition (delay_template_2x2) {
        index_1 ("0.0963, 0.174");
        index_2 ("0.005219878, 0.009054833");
        values ( \
          "0.0416247, 0.0516625", \
          "0.0594763, 0.0715031" \
        );
      }
      cell_fall (delay_template_2x2) {
        index_1 ("0.0963, 0.174");
        index_2 ("0.005219878, 0.009054833");
        values ( \
          "0.0583918, 0.0704451", \
          "0.0782273, 0.0955406" \
        );
      }
      fall_transition (delay_template_2x2) {
        index_1 ("0.0963, 0.174");
        index_2 ("0.005219878, 0.009054833");
        values ( \
          "0.0343926, 0.0414424", \
          "0.0507843, 0.0601457" \
        );
      }
    }
  }
}
