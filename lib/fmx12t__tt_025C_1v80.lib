/* Written by python3 -m fulcrum.characterise; do not edit. */
library ("fmx12t__tt_025C_1v80") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : "tt_025C_1v80";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  default_cell_leakage_power : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("delay_5x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5");
  }
  power_lut_template ("energy_5x5") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5");
  }
  cell ("fmx12t__muxtg2_1") {
    area : 16.8912;
    cell_leakage_power : 1.05732;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.559474;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.937273;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 1.31968;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 1.17502;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.79722;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 1.69748;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.797292;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 1.17509;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pin ("A0") {
      direction : input;
      capacitance : 0.00234797;
      rise_capacitance : 0.00234858;
      fall_capacitance : 0.00234736;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00245577;
      rise_capacitance : 0.00245628;
      fall_capacitance : 0.00245526;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00459667;
      rise_capacitance : 0.00459697;
      fall_capacitance : 0.00459636;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A0&!S) | (A1&S)";
      max_capacitance : 0.1;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0727383, 0.082218, 0.114098, 0.221398, 0.558221",  \
                  "0.0818766, 0.0913676, 0.123207, 0.230477, 0.567366",  \
                  "0.10697, 0.11665, 0.148544, 0.255665, 0.592789",  \
                  "0.135092, 0.146526, 0.180926, 0.288535, 0.625691",  \
                  "0.124997, 0.140277, 0.182862, 0.295404, 0.633488");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0235333, 0.0333699, 0.0734905, 0.22798, 0.725947",  \
                  "0.0234308, 0.0334242, 0.0733508, 0.228027, 0.72595",  \
                  "0.0248934, 0.0345971, 0.0740781, 0.228049, 0.726006",  \
                  "0.0318523, 0.0416285, 0.0788951, 0.229062, 0.726244",  \
                  "0.045339, 0.0577631, 0.0948345, 0.236414, 0.728317");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0852095, 0.094404, 0.119889, 0.180564, 0.332539",  \
                  "0.0965237, 0.105705, 0.13121, 0.191894, 0.343882",  \
                  "0.139143, 0.148445, 0.174303, 0.235323, 0.387481",  \
                  "0.225474, 0.237165, 0.268405, 0.336156, 0.491603",  \
                  "0.381477, 0.396117, 0.436697, 0.519535, 0.685621");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0229542, 0.0293817, 0.0486068, 0.105441, 0.286512",  \
                  "0.0229584, 0.029413, 0.0486773, 0.105401, 0.286598",  \
                  "0.0243481, 0.0306266, 0.0495436, 0.10562, 0.286759",  \
                  "0.0346275, 0.0416479, 0.0608254, 0.114285, 0.289617",  \
                  "0.0495059, 0.0588517, 0.0826376, 0.135702, 0.300821");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0127025, 0.0127829, 0.0117342, 0.01501, 0.0163124",  \
                  "0.0124485, 0.0125911, 0.013122, 0.0125767, 0.014577",  \
                  "0.0125271, 0.0125108, 0.0126459, 0.0133185, 0.0135515",  \
                  "0.0143076, 0.0142397, 0.0142033, 0.0143406, 0.0146819",  \
                  "0.022764, 0.0225723, 0.0222816, 0.0219881, 0.0220814");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0205786, 0.020962, 0.0205739, 0.0200536, 0.0233485",  \
                  "0.0199011, 0.0206669, 0.0210711, 0.0185251, 0.019424",  \
                  "0.0203018, 0.0204367, 0.0204384, 0.0204385, 0.0219945",  \
                  "0.0232289, 0.0228987, 0.0225599, 0.0228257, 0.0231461",  \
                  "0.0330642, 0.032449, 0.0317507, 0.0314009, 0.0314494");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0747505, 0.0843395, 0.116386, 0.223691, 0.56065",  \
                  "0.0840653, 0.0936374, 0.12563, 0.233037, 0.569933",  \
                  "0.111052, 0.120838, 0.152911, 0.260176, 0.597314",  \
                  "0.141661, 0.153264, 0.188024, 0.295806, 0.633127",  \
                  "0.134773, 0.150277, 0.193401, 0.306319, 0.644319");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0236758, 0.0336158, 0.0733954, 0.228101, 0.726083",  \
                  "0.0237289, 0.0335934, 0.0735102, 0.22803, 0.726026",  \
                  "0.0251313, 0.0349413, 0.0742094, 0.228016, 0.726081",  \
                  "0.0325087, 0.0422659, 0.0794135, 0.229398, 0.726431",  \
                  "0.0461432, 0.0588866, 0.0959421, 0.236479, 0.728519");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0933303, 0.10272, 0.12861, 0.189956, 0.342536",  \
                  "0.104347, 0.113684, 0.139574, 0.200931, 0.353535",  \
                  "0.146852, 0.156271, 0.182411, 0.244133, 0.396852",  \
                  "0.235148, 0.247045, 0.278633, 0.34704, 0.503303",  \
                  "0.393177, 0.408204, 0.44952, 0.533343, 0.700678");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0238372, 0.0302162, 0.0494004, 0.106411, 0.287251",  \
                  "0.0238579, 0.0302157, 0.0494375, 0.106434, 0.287331",  \
                  "0.0249705, 0.0311986, 0.0501111, 0.106639, 0.287488",  \
                  "0.0359844, 0.0428761, 0.061752, 0.115454, 0.290616",  \
                  "0.0515164, 0.0608963, 0.084595, 0.137591, 0.302785");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0114797, 0.0118222, 0.013152, 0.011711, 0.0127376",  \
                  "0.0111156, 0.0109657, 0.0106921, 0.010857, 0.0104054",  \
                  "0.0109631, 0.0109834, 0.0109572, 0.011713, 0.0120377",  \
                  "0.0126264, 0.0125587, 0.0125158, 0.0127388, 0.0130576",  \
                  "0.0209258, 0.0207279, 0.0203851, 0.0201313, 0.0202356");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.024457, 0.0238414, 0.02579, 0.0242541, 0.0249484",  \
                  "0.0241789, 0.0231869, 0.0225202, 0.0208892, 0.0201643",  \
                  "0.0239592, 0.0239306, 0.0229782, 0.0239965, 0.0241779",  \
                  "0.0269207, 0.0255394, 0.0261577, 0.0263853, 0.0266905",  \
                  "0.0367365, 0.0360924, 0.0350994, 0.0346718, 0.0346935");
        }
      }
      timing () {
        related_pin : "S";
        when : "!A0&A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0614253, 0.0710829, 0.103237, 0.210576, 0.547289",  \
                  "0.0703303, 0.079949, 0.112027, 0.219377, 0.556155",  \
                  "0.0944327, 0.104377, 0.136934, 0.2442, 0.581339",  \
                  "0.112662, 0.124676, 0.159595, 0.267576, 0.605421",  \
                  "0.0835359, 0.09955, 0.143998, 0.257482, 0.596921");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0235138, 0.0335497, 0.0735723, 0.228087, 0.726082",  \
                  "0.0235274, 0.0335591, 0.0733904, 0.228079, 0.72603",  \
                  "0.0261163, 0.0358252, 0.0749826, 0.228254, 0.726083",  \
                  "0.0347517, 0.0443183, 0.0803806, 0.230515, 0.726962",  \
                  "0.0490441, 0.0622948, 0.0991112, 0.238872, 0.730595");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0857553, 0.0943644, 0.11887, 0.178707, 0.330494",  \
                  "0.0944876, 0.103049, 0.127412, 0.187251, 0.339068",  \
                  "0.13448, 0.142897, 0.167224, 0.227165, 0.379061",  \
                  "0.218927, 0.229516, 0.258908, 0.324901, 0.480856",  \
                  "0.38191, 0.394839, 0.431263, 0.510428, 0.673144");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0209674, 0.0272439, 0.0468538, 0.104444, 0.286548",  \
                  "0.0208647, 0.027187, 0.0467527, 0.104466, 0.286327",  \
                  "0.0216427, 0.0276538, 0.0469622, 0.104519, 0.286349",  \
                  "0.0311401, 0.0380578, 0.0578573, 0.112775, 0.290519",  \
                  "0.0444873, 0.0526586, 0.0763135, 0.131784, 0.299031");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.00990892, 0.0102821, 0.0107247, 0.0126763, 0.00898337",  \
                  "0.00965025, 0.00959304, 0.00902909, 0.0132619, 0.0068871",  \
                  "0.00954257, 0.00949628, 0.00956683, 0.00966929, 0.0109487",  \
                  "0.0131142, 0.0129699, 0.0129992, 0.0130127, 0.0135113",  \
                  "0.0292273, 0.0289906, 0.0286015, 0.0283494, 0.0283944");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0260042, 0.0266598, 0.0275467, 0.0267905, 0.0213705",  \
                  "0.0252686, 0.0245162, 0.0235256, 0.0287043, 0.0175194",  \
                  "0.0255603, 0.0256155, 0.0251802, 0.0247493, 0.027961",  \
                  "0.0306888, 0.0303784, 0.0303737, 0.0304353, 0.0305488",  \
                  "0.0476182, 0.0470609, 0.0462689, 0.0460872, 0.0461396");
        }
      }
      timing () {
        related_pin : "S";
        when : "A0&!A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0950117, 0.104497, 0.136207, 0.243271, 0.580357",  \
                  "0.106232, 0.11571, 0.147445, 0.254449, 0.591568",  \
                  "0.1495, 0.159028, 0.190788, 0.297878, 0.634833",  \
                  "0.229425, 0.239027, 0.270908, 0.377796, 0.714593",  \
                  "0.379076, 0.38914, 0.421571, 0.529097, 0.865894");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0241344, 0.0339616, 0.0736072, 0.227985, 0.726002",  \
                  "0.0241103, 0.0339108, 0.0735757, 0.228082, 0.726009",  \
                  "0.0242575, 0.0340249, 0.0737454, 0.227894, 0.725981",  \
                  "0.0248095, 0.0345749, 0.0739435, 0.227557, 0.725958",  \
                  "0.0271621, 0.0367401, 0.075523, 0.228796, 0.725483");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.076968, 0.0862462, 0.111901, 0.173178, 0.325768",  \
                  "0.0865422, 0.0957944, 0.121465, 0.182693, 0.335264",  \
                  "0.119175, 0.127671, 0.152177, 0.212793, 0.36524",  \
                  "0.140328, 0.148839, 0.173231, 0.233562, 0.385101",  \
                  "0.111592, 0.120292, 0.145253, 0.206538, 0.361121");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0235554, 0.0300021, 0.0492952, 0.106386, 0.287316",  \
                  "0.0233927, 0.0298574, 0.0492626, 0.106389, 0.287349",  \
                  "0.0217134, 0.0279322, 0.0476581, 0.105563, 0.28726",  \
                  "0.0219959, 0.0281797, 0.0475453, 0.104962, 0.285741",  \
                  "0.0232998, 0.029408, 0.0488705, 0.106868, 0.290128");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0278472, 0.0264081, 0.0251335, 0.0328994, 0.0322258",  \
                  "0.0273085, 0.0271266, 0.030199, 0.0242229, 0.0348003",  \
                  "0.0285081, 0.0285035, 0.0276491, 0.0289639, 0.0313691",  \
                  "0.0327004, 0.0327186, 0.0329808, 0.033164, 0.0331138",  \
                  "0.0465897, 0.0465593, 0.0466231, 0.0469653, 0.0472038");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0167684, 0.015188, 0.0153237, 0.0191094, 0.0211512",  \
                  "0.0160704, 0.0166869, 0.0175023, 0.0159327, 0.0179987",  \
                  "0.0165714, 0.016441, 0.016264, 0.0166399, 0.017806",  \
                  "0.0197433, 0.0196672, 0.0199891, 0.0202248, 0.0200863",  \
                  "0.0324483, 0.0323444, 0.032404, 0.0325929, 0.0329082");
        }
      }
    }
  }
}
