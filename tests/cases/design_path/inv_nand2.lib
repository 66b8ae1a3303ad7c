library (probearc_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  define (probearc_vmin, timing, float);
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
  lu_table_template (delay_template_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.26748, 0.51636, 0.76524, 1.01412, 1.263, 1.51188, 1.76076, 2.00964, 2.25852, 2.5074");
    index_2 ("0.001, 0.0309, 0.0608, 0.0907, 0.1206, 0.1505, 0.1804, 0.2103, 0.2402, 0.2701, 0.3");
  }
  lu_table_template (delay_template_11x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.26748, 0.51636, 0.76524, 1.01412, 1.263, 1.51188, 1.76076, 2.00964, 2.25852, 2.5074");
    index_2 ("0.001, 0.02818182, 0.05536364, 0.08254545, 0.1097273, 0.1369091, 0.1640909, 0.1912727, 0.2184545, 0.2456364, 0.2728182, 0.3");
  }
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
        probearc_vmin : 0.09829102;
        cell_rise (delay_template_11x12) {
          index_1 ("0.0186, 0.038025, 0.05745, 0.0963, 0.174, 0.2907, 0.4074, 0.6408, 1.10745, 1.5741, 2.5074");
          index_2 ("0.001, 0.003009125, 0.005219878, 0.009054833, 0.01570726, 0.02724712, 0.04726512, 0.08199, 0.135907, 0.22528, 0.374933, 0.624");
          values ( \
            "0.0194056, 0.0254075, 0.0318272, 0.042718, 0.0612953, 0.0932172, 0.148313, 0.243676, 0.391286, 0.637815, 1.04971, 1.73514", \
            "0.026713, 0.0335705, 0.0399024, 0.050784, 0.0694314, 0.101478, 0.156723, 0.252263, 0.400218, 0.645481, 1.05737, 1.74291", \
            "0.0318077, 0.0407708, 0.0482355, 0.0590515, 0.0776893, 0.109767, 0.165103, 0.260737, 0.408923, 0.654159, 1.0652, 1.75075", \
            "0.0392736, 0.0514593, 0.0616382, 0.0754308, 0.0944162, 0.126481, 0.18187, 0.27762, 0.425988, 0.671527, 1.08213, 1.76702", \
            "0.0492885, 0.0663427, 0.0807772, 0.100383, 0.126206, 0.160209, 0.215571, 0.311379, 0.459881, 0.705708, 1.11689, 1.8001", \
            "0.0592596, 0.0815783, 0.100802, 0.127234, 0.162251, 0.207513, 0.266459, 0.362251, 0.510783, 0.756744, 1.16823, 1.8523", \
            "0.066418, 0.0927964, 0.115738, 0.147616, 0.190242, 0.245531, 0.316127, 0.413258, 0.561773, 0.807758, 1.2193, 1.90386", \
            "0.076562, 0.109274, 0.138023, 0.17845, 0.233326, 0.305382, 0.397662, 0.514663, 0.663878, 0.90986, 1.32146, 2.0062", \
            "0.0888848, 0.130861, 0.168129, 0.221071, 0.294045, 0.39173, 0.518764, 0.680364, 0.86559, 1.1143, 1.52583, 2.21064", \
            "0.096082, 0.145098, 0.188857, 0.251371, 0.338163, 0.455568, 0.610284, 0.808892, 1.03678, 1.31856, 1.73053, 2.41517", \
            "0.103203, 0.162958, 0.216729, 0.29408, 0.40234, 0.55038, 0.748435, 1.00717, 1.30691, 1.67731, 2.13942, 2.82463" \
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("0.0186, 0.038025, 0.05745, 0.0963, 0.174, 0.2907, 0.4074, 0.6408, 1.10745, 1.5741, 2.5074");
          index_2 ("0.001, 0.003009125, 0.005219878, 0.009054833, 0.01570726, 0.02724712, 0.04726512, 0.08199, 0.135907, 0.22528, 0.374933, 0.624");
          values ( \
            "0.0109483, 0.0187526, 0.0275898, 0.0429158, 0.0694998, 0.115617, 0.195622, 0.334412, 0.549924, 0.907159, 1.50527, 2.50053", \
            "0.015428, 0.0209564, 0.0284134, 0.0429125, 0.0694961, 0.115632, 0.195638, 0.334386, 0.549866, 0.907148, 1.50522, 2.5007", \
            "0.0203018, 0.0255839, 0.0317502, 0.0445129, 0.0695157, 0.115622, 0.195645, 0.334393, 0.54988, 0.907074, 1.50523, 2.50055", \
            "0.0279728, 0.0353328, 0.0416247, 0.0516625, 0.0731084, 0.115867, 0.19563, 0.334438, 0.549869, 0.907135, 1.50526, 2.50071", \
            "0.0402609, 0.0507395, 0.0594763, 0.0715031, 0.0887951, 0.124451, 0.196853, 0.334407, 0.549883, 0.907163, 1.50517, 2.5006", \
            "0.0550345, 0.0692941, 0.0812154, 0.0972976, 0.118707, 0.148972, 0.210684, 0.336483, 0.549951, 0.907099, 1.50532, 2.50073", \
            "0.0676738, 0.084921, 0.0995252, 0.119263, 0.145184, 0.179292, 0.233356, 0.347666, 0.550504, 0.907085, 1.50509, 2.50074", \
            "0.0897664, 0.111747, 0.130609, 0.156478, 0.190537, 0.234374, 0.291598, 0.388006, 0.568628, 0.907505, 1.50534, 2.50084", \
            "0.127842, 0.15679, 0.181986, 0.217087, 0.264154, 0.32513, 0.402507, 0.502609, 0.650334, 0.94493, 1.5074, 2.50108", \
            "0.162033, 0.196226, 0.226321, 0.268534, 0.325784, 0.400905, 0.496536, 0.617582, 0.762242, 1.02164, 1.53777, 2.50085", \
            "0.225354, 0.267107, 0.304686, 0.35807, 0.431296, 0.528894, 0.655272, 0.81467, 0.997496, 1.23527, 1.67649, 2.54558" \
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("0.0186, 0.038025, 0.05745, 0.0963, 0.174, 0.2907, 0.4074, 0.6408, 1.10745, 1.5741, 2.5074");
          index_2 ("0.001, 0.003009125, 0.005219878, 0.009054833, 0.01570726, 0.02724712, 0.04726512, 0.08199, 0.135907, 0.22528, 0.374933, 0.624");
          values ( \
            "0.0180533, 0.0229181, 0.0280568, 0.0367259, 0.0514941, 0.076874, 0.120671, 0.196473, 0.313698, 0.51017, 0.838021, 1.38371", \
            "0.0253216, 0.031419, 0.0365547, 0.0452566, 0.0601147, 0.0856056, 0.129553, 0.205518, 0.323182, 0.518223, 0.846079, 1.39176", \
            "0.030625, 0.0384663, 0.0449871, 0.0539473, 0.068813, 0.0943472, 0.138359, 0.214442, 0.332305, 0.527241, 0.85325, 1.39891", \
            "0.0386919, 0.0494457, 0.0583918, 0.0704451, 0.086397, 0.111928, 0.155997, 0.232174, 0.350189, 0.545519, 0.871981, 1.41436", \
            "0.0501144, 0.0654006, 0.0782273, 0.0955406, 0.118206, 0.147386, 0.19141, 0.267608, 0.385754, 0.581338, 0.908375, 1.45173", \
            "0.0622248, 0.0825852, 0.0999124, 0.123521, 0.154532, 0.194316, 0.244911, 0.321023, 0.43915, 0.63483, 0.962166, 1.50633", \
            "0.0714924, 0.095842, 0.11676, 0.145493, 0.183515, 0.232394, 0.294332, 0.374612, 0.492628, 0.688294, 1.01575, 1.56022", \
            "0.0857812, 0.116432, 0.143042, 0.180014, 0.229553, 0.293851, 0.375417, 0.477986, 0.599901, 0.795355, 1.12272, 1.66746", \
            "0.10626, 0.146189, 0.181254, 0.230544, 0.297553, 0.385973, 0.499496, 0.642396, 0.804863, 1.01005, 1.33707, 1.88171", \
            "0.121518, 0.168519, 0.210077, 0.268874, 0.349476, 0.456911, 0.596391, 0.773241, 0.974344, 1.22091, 1.55187, 2.09611", \
            "0.144573, 0.202418, 0.254041, 0.327673, 0.429589, 0.567043, 0.748087, 0.981037, 1.24774, 1.57435, 1.97829, 2.52534" \
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("0.0186, 0.038025, 0.05745, 0.0963, 0.174, 0.2907, 0.4074, 0.6408, 1.10745, 1.5741, 2.5074");
          index_2 ("0.001, 0.003009125, 0.005219878, 0.009054833, 0.01570726, 0.02724712, 0.04726512, 0.08199, 0.135907, 0.22528, 0.374933, 0.624");
          values ( \
            "0.0082202, 0.0138287, 0.0203929, 0.0317817, 0.0515357, 0.0857876, 0.145209, 0.248309, 0.40834, 0.673734, 1.11804, 1.85736", \
            "0.0124817, 0.0162569, 0.0215073, 0.03191, 0.0515206, 0.085795, 0.145228, 0.248315, 0.408397, 0.673705, 1.11801, 1.8574", \
            "0.0165605, 0.0209157, 0.0249998, 0.0338843, 0.0518102, 0.0857749, 0.145192, 0.248311, 0.408401, 0.673686, 1.11795, 1.8574", \
            "0.023675, 0.0294874, 0.0343926, 0.0414424, 0.056151, 0.0866416, 0.145198, 0.248325, 0.40837, 0.673678, 1.11786, 1.85751", \
            "0.0354198, 0.0438783, 0.0507843, 0.0601457, 0.0727912, 0.0967052, 0.147917, 0.248315, 0.408335, 0.673703, 1.11807, 1.85755", \
            "0.0498893, 0.0616792, 0.071288, 0.0840393, 0.100718, 0.122802, 0.164001, 0.252814, 0.408424, 0.673775, 1.11812, 1.85756", \
            "0.0624271, 0.0769706, 0.0889293, 0.104771, 0.125197, 0.151591, 0.188483, 0.266678, 0.41103, 0.67369, 1.11816, 1.85731", \
            "0.0844945, 0.103528, 0.119376, 0.140577, 0.167881, 0.202356, 0.246515, 0.310867, 0.435017, 0.676922, 1.11792, 1.85762", \
            "0.122711, 0.148595, 0.170469, 0.200137, 0.238844, 0.287751, 0.348701, 0.425869, 0.524793, 0.726064, 1.12627, 1.85798", \
            "0.157106, 0.188252, 0.2149, 0.25135, 0.299374, 0.360636, 0.436852, 0.531478, 0.641166, 0.811186, 1.16934, 1.86065", \
            "0.220513, 0.259612, 0.293732, 0.341056, 0.404204, 0.48587, 0.58864, 0.715401, 0.857902, 1.03679, 1.32628, 1.93045" \
          );
        }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.003747929;
      rise_capacitance : 0.003749092;
      fall_capacitance : 0.003746767;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003658646;
      rise_capacitance : 0.003693233;
      fall_capacitance : 0.003624058;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.46;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        probearc_vmin : 0.1420898;
        cell_rise (delay_template_11x12) {
          index_1 ("0.0186, 0.038025, 0.05745, 0.0963, 0.174, 0.2907, 0.4074, 0.6408, 1.10745, 1.5741, 2.5074");
          index_2 ("0.001, 0.002790895, 0.004662461, 0.007789095, 0.01301244, 0.02173855, 0.03631635, 0.06067, 0.100428, 0.16624, 0.2765328, 0.46");
          values ( \
            "0.0221361, 0.0275467, 0.0330173, 0.041937, 0.0565684, 0.0807505, 0.120885, 0.187764, 0.296969, 0.47807, 0.781633, 1.28659", \
            "0.0300567, 0.0355791, 0.0410233, 0.0499747, 0.0647033, 0.0890182, 0.129321, 0.19634, 0.305506, 0.48579, 0.789384, 1.29441", \
            "0.0359784, 0.0432281, 0.0492641, 0.0581878, 0.0729268, 0.0972949, 0.137667, 0.204804, 0.314089, 0.494635, 0.796818, 1.30222", \
            "0.0447712, 0.0546171, 0.0629359, 0.0743011, 0.0895751, 0.113958, 0.154412, 0.221648, 0.331112, 0.511902, 0.814256, 1.31868", \
            "0.0566807, 0.0705366, 0.0823382, 0.0985013, 0.119896, 0.147551, 0.188039, 0.255383, 0.364985, 0.546055, 0.849016, 1.35199", \
            "0.0684995, 0.086789, 0.10256, 0.124361, 0.153389, 0.190924, 0.238659, 0.306183, 0.415804, 0.596999, 0.90028, 1.40401", \
            "0.0768888, 0.0986427, 0.117529, 0.143848, 0.179165, 0.225038, 0.283322, 0.357043, 0.466761, 0.648016, 0.951402, 1.45548", \
            "0.0885216, 0.115744, 0.139553, 0.17301, 0.218449, 0.278151, 0.35444, 0.450243, 0.568752, 0.750066, 1.05356, 1.55794", \
            "0.101852, 0.137184, 0.168299, 0.212363, 0.272862, 0.35356, 0.458271, 0.590812, 0.752835, 0.954176, 1.25789, 1.76215", \
            "0.108709, 0.150269, 0.187025, 0.239285, 0.311405, 0.40834, 0.535424, 0.697974, 0.89762, 1.14444, 1.46213, 1.9669", \
            "0.113043, 0.164247, 0.209791, 0.274881, 0.365244, 0.487654, 0.649869, 0.860403, 1.12242, 1.44773, 1.85327, 2.37611" \
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("0.0186, 0.038025, 0.05745, 0.0963, 0.174, 0.2907, 0.4074, 0.6408, 1.10745, 1.5741, 2.5074");
          index_2 ("0.001, 0.002790895, 0.004662461, 0.007789095, 0.01301244, 0.02173855, 0.03631635, 0.06067, 0.100428, 0.16624, 0.2765328, 0.46");
          values ( \
            "0.0140818, 0.0212411, 0.0287201, 0.0412166, 0.0620942, 0.0969789, 0.155246, 0.252587, 0.411503, 0.674547, 1.11541, 1.84879", \
            "0.0173416, 0.0227928, 0.029321, 0.0412204, 0.0621036, 0.0969749, 0.15523, 0.252572, 0.411534, 0.674575, 1.11526, 1.84862", \
            "0.022689, 0.0269563, 0.0324104, 0.0428509, 0.0622486, 0.0969525, 0.155253, 0.252553, 0.411499, 0.674554, 1.11545, 1.84884", \
            "0.031264, 0.0370725, 0.0420221, 0.0501765, 0.0665761, 0.0979542, 0.155258, 0.252562, 0.411493, 0.674569, 1.11547, 1.84883", \
            "0.0452767, 0.0534422, 0.0603934, 0.0700967, 0.0835502, 0.108974, 0.159055, 0.252588, 0.411519, 0.674621, 1.11526, 1.84857", \
            "0.0622288, 0.0733799, 0.0828326, 0.0957914, 0.113149, 0.136414, 0.17773, 0.260196, 0.411604, 0.674646, 1.11545, 1.84852", \
            "0.0767237, 0.0902736, 0.10187, 0.117751, 0.138811, 0.16649, 0.20451, 0.277632, 0.417739, 0.674591, 1.11552, 1.84893", \
            "0.101923, 0.119337, 0.134366, 0.155167, 0.182833, 0.218607, 0.264702, 0.328353, 0.449188, 0.682786, 1.11553, 1.84877", \
            "0.14483, 0.168127, 0.188391, 0.216668, 0.254773, 0.304431, 0.367514, 0.447442, 0.552028, 0.747624, 1.13429, 1.84856", \
            "0.182806, 0.210653, 0.235052, 0.26925, 0.315592, 0.37655, 0.454412, 0.552218, 0.673574, 0.846869, 1.19351, 1.86055", \
            "0.251558, 0.28648, 0.317329, 0.360954, 0.420544, 0.499555, 0.601818, 0.730902, 0.88863, 1.0869, 1.37892, 1.96319" \
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("0.0186, 0.038025, 0.05745, 0.0963, 0.174, 0.2907, 0.4074, 0.6408, 1.10745, 1.5741, 2.5074");
          index_2 ("0.001, 0.002790895, 0.004662461, 0.007789095, 0.01301244, 0.02173855, 0.03631635, 0.06067, 0.100428, 0.16624, 0.2765328, 0.46");
          values ( \
            "0.0291273, 0.0370582, 0.0450845, 0.0582003, 0.0797615, 0.115431, 0.174701, 0.273455, 0.434625, 0.701997, 1.14981, 1.89469", \
            "0.0362007, 0.0440021, 0.0520284, 0.0652248, 0.0869327, 0.122781, 0.182253, 0.281223, 0.442437, 0.709121, 1.15694, 1.90182", \
            "0.0431681, 0.0514804, 0.0594135, 0.0725632, 0.0942951, 0.130222, 0.189798, 0.288892, 0.450292, 0.716984, 1.16333, 1.90802", \
            "0.0535482, 0.0646179, 0.0742586, 0.0877933, 0.109407, 0.145325, 0.204985, 0.304214, 0.465784, 0.732778, 1.17967, 1.92285", \
            "0.0685814, 0.0836937, 0.0968198, 0.115209, 0.140331, 0.176206, 0.235746, 0.335003, 0.496694, 0.763932, 1.21132, 1.95465", \
            "0.0849123, 0.104509, 0.121668, 0.145775, 0.178587, 0.222362, 0.282689, 0.38169, 0.543309, 0.810611, 1.25823, 2.0022", \
            "0.0977448, 0.120805, 0.141125, 0.169831, 0.209047, 0.261262, 0.329942, 0.428819, 0.590177, 0.857411, 1.30505, 2.04923", \
            "0.118238, 0.146704, 0.171944, 0.20787, 0.257404, 0.323722, 0.410648, 0.523806, 0.684649, 0.951387, 1.39884, 2.14309", \
            "0.149242, 0.185714, 0.218194, 0.264682, 0.329378, 0.417088, 0.533048, 0.683526, 0.873922, 1.14075, 1.58717, 2.33097", \
            "0.173743, 0.216365, 0.254419, 0.309034, 0.385307, 0.48936, 0.628155, 0.809331, 1.03797, 1.33171, 1.77664, 2.51936", \
            "0.213295, 0.265464, 0.312215, 0.379529, 0.473913, 0.60334, 0.777571, 1.00776, 1.30016, 1.67351, 2.15836, 2.89828" \
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("0.0186, 0.038025, 0.05745, 0.0963, 0.174, 0.2907, 0.4074, 0.6408, 1.10745, 1.5741, 2.5074");
          index_2 ("0.001, 0.002790895, 0.004662461, 0.007789095, 0.01301244, 0.02173855, 0.03631635, 0.06067, 0.100428, 0.16624, 0.2765328, 0.46");
          values ( \
            "0.0194747, 0.0291887, 0.0393293, 0.0562629, 0.0845417, 0.131762, 0.21063, 0.342408, 0.557503, 0.913597, 1.51041, 2.50302", \
            "0.0206678, 0.0293313, 0.0393276, 0.0562723, 0.0845326, 0.131769, 0.210623, 0.342429, 0.557519, 0.913609, 1.51033, 2.503", \
            "0.0245855, 0.0319342, 0.0406089, 0.0563524, 0.0845452, 0.131757, 0.210639, 0.342413, 0.557531, 0.91366, 1.51041, 2.50302", \
            "0.0331684, 0.0404893, 0.0473847, 0.0607236, 0.0858304, 0.131759, 0.210649, 0.342426, 0.55756, 0.913602, 1.51031, 2.50296", \
            "0.0467442, 0.0564494, 0.0649633, 0.0771391, 0.0973061, 0.136847, 0.210934, 0.342414, 0.557522, 0.91367, 1.51038, 2.50308", \
            "0.0633427, 0.0760572, 0.0870118, 0.102387, 0.123867, 0.156643, 0.221106, 0.34348, 0.55749, 0.913629, 1.51045, 2.50308", \
            "0.0775041, 0.092724, 0.105849, 0.124127, 0.14908, 0.183378, 0.240141, 0.352364, 0.55769, 0.913704, 1.51049, 2.50325", \
            "0.102145, 0.121325, 0.137999, 0.161293, 0.192819, 0.234901, 0.29181, 0.387401, 0.572009, 0.913761, 1.51048, 2.50333", \
            "0.144303, 0.169401, 0.19134, 0.22225, 0.264477, 0.320474, 0.393805, 0.491439, 0.644311, 0.944386, 1.51107, 2.50322", \
            "0.181728, 0.211469, 0.237511, 0.274337, 0.324871, 0.392429, 0.480626, 0.595396, 0.746542, 1.01249, 1.5363, 2.50347", \
            "0.249707, 0.286702, 0.319264, 0.365445, 0.429096, 0.51484, 0.627907, 0.773995, 0.959298, 1.20786, 1.65867, 2.53865" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        probearc_vmin : 0.1420898;
        cell_rise (delay_template_11x11) {
          index_1 ("0.0186, 0.038025, 0.05745, 0.0963, 0.174, 0.2907, 0.4074, 0.6408, 1.10745, 1.5741, 2.5074");
          index_2 ("0.001, 0.002790895, 0.007789095, 0.01301244, 0.02173855, 0.03631635, 0.06067, 0.100428, 0.16624, 0.2765328, 0.46");
          values ( \
            "0.0261026, 0.0314781, 0.0458375, 0.0604982, 0.0847202, 0.124924, 0.19183, 0.301103, 0.482288, 0.785886, 1.29086", \
            "0.0342301, 0.0395914, 0.0540215, 0.0687541, 0.0930679, 0.133397, 0.200439, 0.309557, 0.489957, 0.793584, 1.29863", \
            "0.0417793, 0.047902, 0.0623273, 0.0770748, 0.10143, 0.141811, 0.20895, 0.318265, 0.498792, 0.800886, 1.30639", \
            "0.0531595, 0.0614229, 0.0790048, 0.0938533, 0.118228, 0.158665, 0.225884, 0.335334, 0.516116, 0.818432, 1.32291", \
            "0.0691653, 0.0807976, 0.105684, 0.125569, 0.151993, 0.192477, 0.259759, 0.369291, 0.550345, 0.853228, 1.35621", \
            "0.0856128, 0.101084, 0.134594, 0.161512, 0.19715, 0.24333, 0.310717, 0.420268, 0.601398, 0.904618, 1.40831", \
            "0.0976845, 0.116171, 0.15661, 0.189378, 0.232909, 0.289236, 0.361722, 0.471326, 0.652498, 0.955797, 1.45982", \
            "0.115277, 0.138494, 0.189934, 0.232194, 0.288865, 0.362511, 0.456208, 0.573483, 0.754688, 1.05807, 1.56236", \
            "0.137954, 0.168169, 0.235824, 0.292184, 0.368898, 0.469965, 0.599477, 0.759176, 0.95902, 1.26258, 1.76695", \
            "0.152565, 0.188135, 0.268239, 0.335425, 0.427567, 0.550271, 0.709059, 0.905767, 1.15033, 1.46697, 1.97158", \
            "0.170262, 0.214128, 0.313596, 0.397619, 0.513791, 0.670273, 0.875763, 1.13368, 1.456, 1.85911, 2.38097" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("0.0186, 0.038025, 0.05745, 0.0963, 0.174, 0.2907, 0.4074, 0.6408, 1.10745, 1.5741, 2.5074");
          index_2 ("0.001, 0.002790895, 0.007789095, 0.01301244, 0.02173855, 0.03631635, 0.06067, 0.100428, 0.16624, 0.2765328, 0.46");
          values ( \
            "0.0182348, 0.0254326, 0.0454925, 0.0664429, 0.101403, 0.159758, 0.257162, 0.416171, 0.679306, 1.12028, 1.85375", \
            "0.0198786, 0.0261785, 0.0455231, 0.066454, 0.101388, 0.159718, 0.257153, 0.416216, 0.679341, 1.12018, 1.85363", \
            "0.0239808, 0.0292883, 0.0465553, 0.0665017, 0.101386, 0.159754, 0.257153, 0.416203, 0.679365, 1.12034, 1.85382", \
            "0.0329698, 0.0386262, 0.0527468, 0.0700433, 0.102128, 0.159753, 0.257196, 0.416123, 0.679374, 1.12036, 1.85381", \
            "0.0475803, 0.0553452, 0.0716759, 0.0855923, 0.112118, 0.163076, 0.257219, 0.416224, 0.679404, 1.1203, 1.85358", \
            "0.0653754, 0.0759615, 0.0976868, 0.114848, 0.138291, 0.180872, 0.264168, 0.416208, 0.679425, 1.12037, 1.85348", \
            "0.0803662, 0.0933898, 0.120037, 0.140741, 0.168205, 0.20679, 0.281066, 0.422045, 0.679443, 1.12041, 1.85391", \
            "0.105806, 0.122881, 0.158029, 0.185223, 0.220597, 0.26646, 0.33089, 0.452709, 0.687572, 1.12047, 1.85377", \
            "0.147661, 0.171033, 0.219637, 0.257583, 0.306886, 0.369568, 0.449402, 0.554473, 0.751431, 1.13864, 1.85428", \
            "0.18358, 0.211974, 0.271309, 0.317976, 0.379022, 0.456694, 0.554199, 0.67563, 0.850001, 1.19727, 1.8652", \
            "0.246886, 0.283388, 0.359879, 0.420579, 0.500615, 0.603605, 0.732909, 0.890585, 1.08876, 1.38215, 1.96716" \
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("0.0186, 0.038025, 0.05745, 0.0963, 0.174, 0.2907, 0.4074, 0.6408, 1.10745, 1.5741, 2.5074");
          index_2 ("0.001, 0.002790895, 0.007789095, 0.01301244, 0.02173855, 0.03631635, 0.06067, 0.100428, 0.16624, 0.2765328, 0.46");
          values ( \
            "0.0350604, 0.0427952, 0.0636598, 0.0851015, 0.120681, 0.17989, 0.278541, 0.439737, 0.707016, 1.15482, 1.89966", \
            "0.0424628, 0.0501975, 0.0712141, 0.092794, 0.12853, 0.187939, 0.286992, 0.448451, 0.714827, 1.16263, 1.90752", \
            "0.0495681, 0.0572951, 0.0783174, 0.0999484, 0.135767, 0.195259, 0.294333, 0.45586, 0.722881, 1.16807, 1.9126", \
            "0.0608624, 0.0702831, 0.0923319, 0.113998, 0.149897, 0.209503, 0.308687, 0.470282, 0.737456, 1.18543, 1.92711", \
            "0.0776, 0.0900747, 0.117798, 0.141871, 0.178036, 0.237767, 0.337109, 0.498854, 0.7662, 1.21393, 1.95801", \
            "0.0951315, 0.111906, 0.147743, 0.17736, 0.219215, 0.28025, 0.379762, 0.541678, 0.809196, 1.25703, 2.00132", \
            "0.108071, 0.128577, 0.171841, 0.20679, 0.254884, 0.322209, 0.42245, 0.584513, 0.852154, 1.30014, 2.04479", \
            "0.127856, 0.154336, 0.210122, 0.254657, 0.314511, 0.395272, 0.507104, 0.670193, 0.938077, 1.38628, 2.13112", \
            "0.158562, 0.19326, 0.26738, 0.327045, 0.406819, 0.512039, 0.651744, 0.838627, 1.10986, 1.55846, 2.30374", \
            "0.184149, 0.22492, 0.312693, 0.383939, 0.479723, 0.605975, 0.771187, 0.986348, 1.28096, 1.73065, 2.47623", \
            "0.225957, 0.276457, 0.385835, 0.47521, 0.59624, 0.756713, 0.966166, 1.23336, 1.58583, 2.07409, 2.82091" \
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("0.0186, 0.038025, 0.05745, 0.0963, 0.174, 0.2907, 0.4074, 0.6408, 1.10745, 1.5741, 2.5074");
          index_2 ("0.001, 0.002790895, 0.007789095, 0.01301244, 0.02173855, 0.03631635, 0.06067, 0.100428, 0.16624, 0.2765328, 0.46");
          values ( \
            "0.0194751, 0.0291966, 0.056271, 0.0845363, 0.131772, 0.210649, 0.342427, 0.557535, 0.913574, 1.51043, 2.50301", \
            "0.0195363, 0.0291999, 0.0562756, 0.0845476, 0.131764, 0.210656, 0.34241, 0.557524, 0.91355, 1.51039, 2.50305", \
            "0.0210961, 0.0299427, 0.0562778, 0.0845473, 0.131757, 0.210656, 0.342427, 0.557521, 0.913643, 1.51034, 2.50308", \
            "0.0264142, 0.034537, 0.0583481, 0.0850495, 0.131761, 0.210656, 0.342394, 0.557517, 0.913614, 1.51032, 2.50304", \
            "0.036834, 0.046027, 0.0686916, 0.0921733, 0.134904, 0.210855, 0.342424, 0.557566, 0.913575, 1.51042, 2.503", \
            "0.0520309, 0.0626218, 0.0874549, 0.110643, 0.148253, 0.217835, 0.343378, 0.557501, 0.913643, 1.51032, 2.50319", \
            "0.0663569, 0.0782474, 0.105401, 0.129892, 0.167563, 0.231231, 0.349874, 0.557896, 0.913703, 1.51039, 2.50325", \
            "0.0925567, 0.106728, 0.138639, 0.166213, 0.206905, 0.269146, 0.375148, 0.569, 0.914089, 1.51044, 2.50325", \
            "0.136485, 0.154947, 0.195933, 0.230296, 0.278557, 0.347928, 0.452329, 0.621952, 0.938009, 1.51174, 2.50296", \
            "0.172923, 0.195293, 0.244871, 0.285737, 0.341978, 0.419919, 0.532093, 0.698705, 0.988739, 1.53249, 2.50357", \
            "0.236015, 0.264564, 0.328317, 0.380769, 0.451981, 0.547659, 0.678176, 0.860521, 1.13474, 1.62398, 2.53517" \
          );
        }
      }
    }
  }
}
