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
  cell (sg13g2_nor4_2) {
    area : 21.7728;
    pin (A) {
      direction : input;
      capacitance : 0.006427879;
      rise_capacitance : 0.006430525;
      fall_capacitance : 0.006425233;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.006448283;
      rise_capacitance : 0.006451142;
      fall_capacitance : 0.006445425;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : input;
      capacitance : 0.006478129;
      rise_capacitance : 0.0064812;
      fall_capacitance : 0.006475058;
      max_transition : 2.5074;
    }
    pin (D) {
      direction : input;
      capacitance : 0.006717204;
      rise_capacitance : 0.006719992;
      fall_capacitance : 0.006714417;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B|C|D)";
      max_capacitance : 0.305;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x8) {
          index_1 ("0.0186, 0.038025, 0.05745, 0.0963, 0.174, 0.2907, 0.4074, 0.6408, 1.10745, 1.5741, 2.5074");
          index_2 ("0.001, 0.01088, 0.02076, 0.04052, 0.07548, 0.11044, 0.20772, 0.305");
          values ( \
            "0.0860098, 0.14826, 0.208015, 0.325575, 0.531726, 0.737207, 1.30786, 1.8777", \
            "0.0922238, 0.154251, 0.2142, 0.332119, 0.538688, 0.744405, 1.31541, 1.88604", \
            "0.0980591, 0.159754, 0.219697, 0.337765, 0.544558, 0.750427, 1.32173, 1.89229", \
            "0.10857, 0.169798, 0.229588, 0.347697, 0.554724, 0.760785, 1.33248, 1.90322", \
            "0.12461, 0.187502, 0.247004, 0.364914, 0.572009, 0.778235, 1.3503, 1.92133", \
            "0.14033, 0.209244, 0.270572, 0.38817, 0.595082, 0.801314, 1.37358, 1.9448", \
            "0.151712, 0.225707, 0.290643, 0.410314, 0.61698, 0.823115, 1.39538, 1.96667", \
            "0.167741, 0.251774, 0.322645, 0.450915, 0.660007, 0.865833, 1.43775, 2.00897", \
            "0.189019, 0.291023, 0.372739, 0.515515, 0.741429, 0.952024, 1.52265, 2.09327", \
            "0.205837, 0.322609, 0.414011, 0.569618, 0.81051, 1.03221, 1.60926, 2.17893", \
            "0.234811, 0.374957, 0.482971, 0.661642, 0.928796, 1.16949, 1.78134, 2.3544" \
          );
        }
        rise_transition (delay_template_11x8) {
          index_1 ("0.0186, 0.038025, 0.05745, 0.0963, 0.174, 0.2907, 0.4074, 0.6408, 1.10745, 1.5741, 2.5074");
          index_2 ("0.001, 0.01088, 0.02076, 0.04052, 0.07548, 0.11044, 0.20772, 0.305");
          values ( \
            "0.0640287, 0.143503, 0.222854, 0.381322, 0.661489, 0.941591, 1.72093, 2.50024", \
            "0.0641012, 0.143509, 0.222854, 0.381322, 0.661488, 0.941588, 1.72094, 2.50025", \
            "0.0642004, 0.143517, 0.222855, 0.381323, 0.661487, 0.941598, 1.72094, 2.50025", \
            "0.0650064, 0.143568, 0.222858, 0.381325, 0.661487, 0.941587, 1.72093, 2.50024", \
            "0.0721553, 0.145909, 0.223164, 0.381328, 0.661487, 0.941603, 1.72093, 2.50026", \
            "0.0837365, 0.155122, 0.229276, 0.382727, 0.661498, 0.941605, 1.72094, 2.50027", \
            "0.0950225, 0.167402, 0.238831, 0.388403, 0.662163, 0.941614, 1.72096, 2.50028", \
            "0.118763, 0.190694, 0.263283, 0.406574, 0.671772, 0.944805, 1.72098, 2.5003", \
            "0.167118, 0.238625, 0.311338, 0.455979, 0.70868, 0.970241, 1.72598, 2.50033", \
            "0.212028, 0.285366, 0.358717, 0.504388, 0.758606, 1.01066, 1.74637, 2.507", \
            "0.28961, 0.370056, 0.447523, 0.597041, 0.855713, 1.11036, 1.81605, 2.55171" \
          );
        }
        cell_fall (delay_template_11x8) {
          index_1 ("0.0186, 0.038025, 0.05745, 0.0963, 0.174, 0.2907, 0.4074, 0.6408, 1.10745, 1.5741, 2.5074");
          index_2 ("0.001, 0.01088, 0.02076, 0.04052, 0.07548, 0.11044, 0.20772, 0.305");
          values ( \
            "0.0225051, 0.035807, 0.0481245, 0.0715253, 0.111323, 0.150327, 0.257568, 0.364498", \
            "0.0321355, 0.0447197, 0.0569041, 0.0802612, 0.120103, 0.159184, 0.266566, 0.373126", \
            "0.0409043, 0.0538553, 0.0658152, 0.0890754, 0.128917, 0.168026, 0.275533, 0.382234", \
            "0.055046, 0.0717005, 0.0839524, 0.106851, 0.146619, 0.185745, 0.293338, 0.400219", \
            "0.0763971, 0.0995869, 0.116639, 0.14284, 0.182203, 0.22127, 0.328904, 0.435867", \
            "0.100076, 0.131053, 0.154091, 0.189472, 0.235921, 0.274864, 0.38237, 0.48933", \
            "0.11849, 0.155883, 0.183961, 0.227265, 0.284024, 0.328431, 0.435952, 0.542887", \
            "0.146879, 0.194732, 0.231212, 0.287995, 0.362682, 0.420842, 0.54338, 0.650141", \
            "0.186955, 0.250528, 0.299963, 0.378098, 0.482087, 0.563369, 0.733324, 0.86231", \
            "0.215952, 0.291674, 0.351239, 0.44635, 0.574258, 0.674867, 0.885762, 1.04532", \
            "0.258011, 0.352628, 0.427937, 0.549926, 0.716401, 0.848823, 1.12887, 1.34095" \
          );
        }
        fall_transition (delay_template_11x8) {
          index_1 ("0.0186, 0.038025, 0.05745, 0.0963, 0.174, 0.2907, 0.4074, 0.6408, 1.10745, 1.5741, 2.5074");
          index_2 ("0.001, 0.01088, 0.02076, 0.04052, 0.07548, 0.11044, 0.20772, 0.305");
          values ( \
            "0.0168039, 0.0337121, 0.0492924, 0.0793362, 0.131573, 0.183571, 0.328107, 0.472643", \
            "0.0184622, 0.0333668, 0.0488962, 0.0791704, 0.131517, 0.183547, 0.328052, 0.472659", \
            "0.0222244, 0.0348551, 0.0490629, 0.0789778, 0.131465, 0.183503, 0.328093, 0.472662", \
            "0.0307315, 0.0413848, 0.0531676, 0.0798145, 0.131331, 0.183496, 0.328113, 0.472669", \
            "0.0453094, 0.0591159, 0.0692673, 0.0900921, 0.13466, 0.18385, 0.328151, 0.472651", \
            "0.0641022, 0.0825426, 0.0957267, 0.116289, 0.151905, 0.194353, 0.328665, 0.472681", \
            "0.080713, 0.103388, 0.11931, 0.143747, 0.177268, 0.213716, 0.336, 0.473338", \
            "0.109942, 0.140212, 0.161199, 0.192734, 0.234185, 0.267333, 0.36846, 0.490339", \
            "0.159394, 0.202695, 0.23255, 0.276784, 0.333313, 0.377381, 0.472393, 0.568131", \
            "0.202133, 0.256634, 0.294313, 0.349794, 0.420009, 0.473946, 0.587778, 0.677448", \
            "0.2769, 0.35044, 0.401585, 0.476868, 0.57153, 0.643544, 0.792268, 0.905566" \
          );
        }
      }
    }
  }
}
