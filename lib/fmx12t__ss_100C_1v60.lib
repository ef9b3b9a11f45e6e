/* Written by python3 -m fulcrum.characterise; do not edit. */
library ("fmx12t__ss_100C_1v60") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_voltage : 1.6;
  nom_temperature : 100;
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    voltage : 1.6;
    temperature : 100;
  }
  default_operating_conditions : "ss_100C_1v60";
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
  voltage_map ("VPWR", 1.6);
  voltage_map ("VPB", 1.6);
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
    cell_leakage_power : 5.94186;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 2.9059;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 5.11683;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 7.35565;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 6.76718;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 4.55662;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 9.56693;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 4.52741;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 6.73832;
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
      capacitance : 0.00231379;
      rise_capacitance : 0.00231481;
      fall_capacitance : 0.00231278;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.0024211;
      rise_capacitance : 0.00242204;
      fall_capacitance : 0.00242015;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00453159;
      rise_capacitance : 0.00453191;
      fall_capacitance : 0.00453126;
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
          values ("0.114481, 0.127814, 0.17076, 0.308643, 0.739077",  \
                  "0.125399, 0.138724, 0.181673, 0.319548, 0.75001",  \
                  "0.162975, 0.176246, 0.218956, 0.356792, 0.787434",  \
                  "0.239568, 0.254526, 0.299995, 0.438981, 0.869715",  \
                  "0.345902, 0.365429, 0.419307, 0.56343, 0.994834");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.035239, 0.048115, 0.0983349, 0.292529, 0.925667",  \
                  "0.0351051, 0.0481192, 0.0983604, 0.292573, 0.925618",  \
                  "0.0353019, 0.0482929, 0.0985128, 0.292481, 0.925604",  \
                  "0.0421541, 0.0548848, 0.103501, 0.293983, 0.925604",  \
                  "0.0587561, 0.0728809, 0.119223, 0.300159, 0.927258");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.137089, 0.149255, 0.183988, 0.270072, 0.492005",  \
                  "0.148679, 0.160819, 0.195581, 0.281637, 0.503588",  \
                  "0.193077, 0.205171, 0.239952, 0.326161, 0.548264",  \
                  "0.298737, 0.312354, 0.350539, 0.441085, 0.664657",  \
                  "0.452778, 0.470348, 0.517961, 0.623322, 0.858025");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0326046, 0.0411725, 0.0688189, 0.153951, 0.426741",  \
                  "0.0326023, 0.0412011, 0.0686221, 0.153871, 0.426717",  \
                  "0.0327478, 0.0413239, 0.0687762, 0.153657, 0.426851",  \
                  "0.040405, 0.0489735, 0.0763496, 0.159023, 0.427874",  \
                  "0.0604691, 0.0696445, 0.0984254, 0.180309, 0.439377");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0106332, 0.0103707, 0.011445, 0.0132213, 0.0143051",  \
                  "0.010373, 0.0102863, 0.0111688, 0.0105744, 0.0117873",  \
                  "0.0101772, 0.0103, 0.010581, 0.0110012, 0.0105041",  \
                  "0.0106109, 0.0106096, 0.0106903, 0.0108854, 0.0108737",  \
                  "0.0131817, 0.0131137, 0.0130267, 0.0130484, 0.0131806");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0163902, 0.0162271, 0.0159213, 0.0176172, 0.0248393",  \
                  "0.016738, 0.0161108, 0.0163265, 0.0153341, 0.0159773",  \
                  "0.0162601, 0.0159179, 0.0162428, 0.0168128, 0.0162526",  \
                  "0.0167368, 0.016674, 0.0167476, 0.0170895, 0.017127",  \
                  "0.0200184, 0.0197992, 0.0197487, 0.0197721, 0.0199023");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.11794, 0.131414, 0.1747, 0.312787, 0.743272",  \
                  "0.128878, 0.142361, 0.185647, 0.323706, 0.754237",  \
                  "0.16802, 0.181441, 0.224439, 0.362539, 0.793236",  \
                  "0.248486, 0.263666, 0.309559, 0.448999, 0.879839",  \
                  "0.359797, 0.37967, 0.434309, 0.579075, 1.01082");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0356186, 0.0484107, 0.0988149, 0.292703, 0.925759",  \
                  "0.0355146, 0.0485392, 0.0986592, 0.292822, 0.925807",  \
                  "0.0356686, 0.0487007, 0.0989816, 0.29265, 0.925736",  \
                  "0.0427992, 0.055757, 0.104331, 0.29431, 0.925808",  \
                  "0.0599119, 0.0741648, 0.120412, 0.301062, 0.927782");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.149299, 0.161648, 0.19689, 0.283967, 0.506737",  \
                  "0.16067, 0.172957, 0.208204, 0.295316, 0.518116",  \
                  "0.204703, 0.216951, 0.252169, 0.339394, 0.56232",  \
                  "0.313654, 0.327309, 0.365752, 0.45713, 0.681489",  \
                  "0.474022, 0.49162, 0.539436, 0.645773, 0.881912");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0331677, 0.0418429, 0.0697143, 0.155449, 0.427729",  \
                  "0.0331678, 0.0417807, 0.0698665, 0.15544, 0.427629",  \
                  "0.0333279, 0.0419914, 0.0698662, 0.155415, 0.427734",  \
                  "0.0405724, 0.0492756, 0.077074, 0.160193, 0.428763",  \
                  "0.0610135, 0.0701621, 0.0993455, 0.182333, 0.441299");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.00903786, 0.0107275, 0.0117883, 0.00683205, 0.00308816",  \
                  "0.00917742, 0.00952431, 0.00923872, 0.0108442, 0.0111756",  \
                  "0.00907433, 0.00924392, 0.00922592, 0.00945803, 0.00928355",  \
                  "0.0094215, 0.00941929, 0.00949155, 0.00971513, 0.00975582",  \
                  "0.011903, 0.0118337, 0.0117471, 0.0117773, 0.0119222");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0188794, 0.020593, 0.021682, 0.0153415, 0.00830158",  \
                  "0.0188831, 0.0190521, 0.0185405, 0.0218953, 0.0230795",  \
                  "0.019253, 0.0190936, 0.0190466, 0.0191225, 0.0188891",  \
                  "0.0196211, 0.0195296, 0.0196083, 0.0198814, 0.0197876",  \
                  "0.0228758, 0.0226479, 0.0223795, 0.0224011, 0.0225385");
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
          values ("0.0971948, 0.11073, 0.154184, 0.292092, 0.722381",  \
                  "0.107318, 0.12085, 0.164256, 0.302234, 0.73254",  \
                  "0.144631, 0.1581, 0.201257, 0.339349, 0.769945",  \
                  "0.213067, 0.228803, 0.275197, 0.415363, 0.846362",  \
                  "0.296897, 0.318461, 0.375466, 0.520524, 0.953095");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0352906, 0.0481248, 0.0986325, 0.292804, 0.925763",  \
                  "0.035162, 0.0480841, 0.0986033, 0.292806, 0.925764",  \
                  "0.0360981, 0.0488686, 0.0990408, 0.292736, 0.925749",  \
                  "0.0462876, 0.0584297, 0.10576, 0.295652, 0.9259",  \
                  "0.0669246, 0.0816319, 0.125567, 0.302699, 0.929688");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.131167, 0.143099, 0.177435, 0.263229, 0.485087",  \
                  "0.139332, 0.151212, 0.185567, 0.27136, 0.493237",  \
                  "0.177254, 0.188971, 0.223094, 0.308909, 0.530916",  \
                  "0.274672, 0.288169, 0.325845, 0.416683, 0.640987",  \
                  "0.412994, 0.430608, 0.478875, 0.583101, 0.815981");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0307679, 0.0395651, 0.0676628, 0.153487, 0.426675",  \
                  "0.0306738, 0.0394604, 0.0675738, 0.153451, 0.426636",  \
                  "0.0304406, 0.0393055, 0.0674333, 0.153388, 0.426706",  \
                  "0.0398048, 0.0485423, 0.0759829, 0.15995, 0.428399",  \
                  "0.0589727, 0.0695871, 0.0997511, 0.17932, 0.439959");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.00801209, 0.00968639, 0.00693293, 0.00700343, 0.00449889",  \
                  "0.00803395, 0.00806954, 0.00978321, 0.0106367, 0.00593962",  \
                  "0.00772978, 0.00786049, 0.00781938, 0.00802684, 0.00870027",  \
                  "0.00848231, 0.00845747, 0.00851247, 0.00870528, 0.00874352",  \
                  "0.0136689, 0.013573, 0.0134558, 0.0134674, 0.0136171");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0198381, 0.0217936, 0.0191382, 0.0207915, 0.0134044",  \
                  "0.020104, 0.0199845, 0.0229268, 0.023221, 0.0147256",  \
                  "0.0198557, 0.0202864, 0.0207584, 0.0213114, 0.0203877",  \
                  "0.0214505, 0.021377, 0.0214355, 0.0215058, 0.0216636",  \
                  "0.027342, 0.0271343, 0.0269304, 0.02701, 0.0271374");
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
          values ("0.141031, 0.154381, 0.197186, 0.334913, 0.765654",  \
                  "0.152213, 0.165536, 0.20836, 0.346085, 0.776795",  \
                  "0.19857, 0.211928, 0.254749, 0.392425, 0.823091",  \
                  "0.292624, 0.306031, 0.348889, 0.48624, 0.916859",  \
                  "0.418516, 0.432397, 0.476081, 0.614203, 1.04404");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.035937, 0.0487535, 0.0988569, 0.292665, 0.925675",  \
                  "0.0358976, 0.048706, 0.098821, 0.29264, 0.925674",  \
                  "0.0358944, 0.0486885, 0.0988274, 0.292653, 0.925642",  \
                  "0.0362428, 0.0490909, 0.0988666, 0.292439, 0.925641",  \
                  "0.0385732, 0.0512137, 0.100672, 0.292783, 0.924595");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.128767, 0.14097, 0.17601, 0.263031, 0.485922",  \
                  "0.140338, 0.152527, 0.187641, 0.274632, 0.497544",  \
                  "0.180465, 0.192606, 0.227529, 0.314522, 0.537437",  \
                  "0.254429, 0.266299, 0.300606, 0.386678, 0.60881",  \
                  "0.333448, 0.345427, 0.380235, 0.467512, 0.690801");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0330061, 0.0417802, 0.0697609, 0.155341, 0.427689",  \
                  "0.0330015, 0.0417016, 0.0695743, 0.155224, 0.42762",  \
                  "0.0325166, 0.0413833, 0.0695592, 0.155374, 0.427724",  \
                  "0.031488, 0.0403428, 0.0685269, 0.153481, 0.426873",  \
                  "0.0322643, 0.0411607, 0.0695006, 0.155608, 0.42719");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0217256, 0.0216562, 0.0239732, 0.0230407, 0.0104876",  \
                  "0.0223613, 0.0213898, 0.0198812, 0.0269174, 0.0293643",  \
                  "0.0220191, 0.022744, 0.0230007, 0.0231444, 0.0216728",  \
                  "0.0240754, 0.0241065, 0.0242566, 0.02451, 0.0242781",  \
                  "0.0290935, 0.0291202, 0.0291962, 0.0294062, 0.029621");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0121227, 0.0118782, 0.0144082, 0.00976388, 0.00714969",  \
                  "0.0126123, 0.0124575, 0.0120219, 0.0148572, 0.0161808",  \
                  "0.0123939, 0.0128468, 0.0129037, 0.0128505, 0.0127646",  \
                  "0.0137023, 0.0137267, 0.0138738, 0.0141517, 0.0142859",  \
                  "0.0180052, 0.0180235, 0.0181743, 0.0184257, 0.0186457");
        }
      }
    }
  }
}
