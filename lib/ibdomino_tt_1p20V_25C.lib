library (ibdomino_tt_1p20V_25C) {
  comment : "Written by ibdomino.characterise from the netlists of signoff extract.";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_transition : 1;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (ibdomino_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : ibdomino_tt_1p20V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.16, 0.4, 1");
    index_2 ("0.002, 0.012, 0.045, 0.15, 0.5");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.16, 0.4, 1");
    index_2 ("0.002, 0.012, 0.045, 0.15, 0.5");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.16, 1");
    index_2 ("0.02, 0.16, 1");
  }
  power_lut_template (pin_energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.06, 0.16, 0.4, 1");
  }
  cell (ibd_inv_4) {
    area : 9.6768;
    cell_leakage_power : 205.637;
    leakage_power () {
      value : 145.37;
      when : "!A";
    }
    leakage_power () {
      value : 265.904;
      when : "A";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.002, 0.012, 0.045, 0.15, 0.5");
          values ( \
          "0.0167909, 0.0252929, 0.0524413, 0.137193, 0.418636",  \
          "0.0265984, 0.0408704, 0.0693129, 0.154238, 0.435853",  \
          "0.0388466, 0.0635846, 0.109447, 0.197276, 0.478981",  \
          "0.0537862, 0.0927296, 0.169265, 0.29894, 0.582928",  \
          "0.0716639, 0.130726, 0.251736, 0.469595, 0.843787" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.002, 0.012, 0.045, 0.15, 0.5");
          values ( \
          "0.00918594, 0.0194163, 0.0580181, 0.180861, 0.590363",  \
          "0.0184267, 0.0271803, 0.0587983, 0.18086, 0.590363",  \
          "0.0334014, 0.0490918, 0.0781642, 0.182109, 0.590363",  \
          "0.0584568, 0.0846504, 0.133377, 0.221732, 0.590398",  \
          "0.106162, 0.147489, 0.22888, 0.36668, 0.661346" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.002, 0.012, 0.045, 0.15, 0.5");
          values ( \
          "0.0152171, 0.0218584, 0.0418614, 0.104342, 0.312008",  \
          "0.0248535, 0.0371316, 0.0597075, 0.122319, 0.330076",  \
          "0.0374334, 0.0593591, 0.0989736, 0.167554, 0.375314",  \
          "0.0531907, 0.0889694, 0.156906, 0.268623, 0.484277",  \
          "0.0727384, 0.128646, 0.239785, 0.432258, 0.753059" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.002, 0.012, 0.045, 0.15, 0.5");
          values ( \
          "0.00703017, 0.0134448, 0.0396545, 0.123615, 0.403508",  \
          "0.0151696, 0.021789, 0.0413573, 0.123614, 0.403508",  \
          "0.0295142, 0.0416086, 0.0629611, 0.12716, 0.403508",  \
          "0.0545068, 0.0759043, 0.113202, 0.174111, 0.406151",  \
          "0.102728, 0.138734, 0.204529, 0.309022, 0.498648" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.002, 0.012, 0.045, 0.15, 0.5");
          values ( \
          "0.010884, 0.0113809, 0.0119996, 0.0123464, 0.0124813",  \
          "0.0109597, 0.0110797, 0.0115203, 0.0120692, 0.0123804",  \
          "0.0120019, 0.0116791, 0.0115169, 0.0117823, 0.0122064",  \
          "0.0153402, 0.0143361, 0.0131513, 0.0123187, 0.0121991",  \
          "0.0248092, 0.0227395, 0.0196118, 0.0163216, 0.0138393" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.002, 0.012, 0.045, 0.15, 0.5");
          values ( \
          "-0.00301409, -0.00241588, -0.00185865, -0.00160145, -0.00150963",  \
          "-0.00307878, -0.00285263, -0.00229691, -0.00181364, -0.00158772",  \
          "-0.00212583, -0.00240343, -0.00242394, -0.00205031, -0.00170395",  \
          "0.00114721, 0.000128111, -0.00100445, -0.00163892, -0.00166078",  \
          "0.0105655, 0.00842942, 0.00519724, 0.00198414, -0.000182601" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00991271;
      rise_capacitance : 0.00991183;
      fall_capacitance : 0.00991358;
    }
  }
  cell (ibd_dand2_1) {
    area : 19.3536;
    cell_leakage_power : 106.169;
    leakage_power () {
      value : 71.1598;
      when : "!A&!B&!CLK";
    }
    leakage_power () {
      value : 104.6;
      when : "!A&!B&CLK";
    }
    leakage_power () {
      value : 75.8775;
      when : "!A&B&!CLK";
    }
    leakage_power () {
      value : 157.981;
      when : "!A&B&CLK";
    }
    leakage_power () {
      value : 72.1138;
      when : "A&!B&!CLK";
    }
    leakage_power () {
      value : 122.501;
      when : "A&!B&CLK";
    }
    leakage_power () {
      value : 89.2755;
      when : "A&B&!CLK";
    }
    leakage_power () {
      value : 155.843;
      when : "A&B&CLK";
    }
    pin (Y) {
      direction : "output";
      function : "(A & B) & CLK";
      max_capacitance : 0.12;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0900238, 0.103869, 0.135336, 0.237475, 0.525128",  \
          "0.105053, 0.118855, 0.150372, 0.252619, 0.540313",  \
          "0.137764, 0.1518, 0.183569, 0.286099, 0.573936",  \
          "0.19963, 0.215602, 0.249869, 0.354842, 0.643732",  \
          "0.326419, 0.346677, 0.386893, 0.499343, 0.796458" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0289457, 0.0426266, 0.0797221, 0.21308, 0.597398",  \
          "0.0289579, 0.042645, 0.079728, 0.213081, 0.597398",  \
          "0.0299967, 0.0433, 0.0799261, 0.213088, 0.597398",  \
          "0.0352838, 0.0481354, 0.0833851, 0.214309, 0.597402",  \
          "0.0449848, 0.0576127, 0.090902, 0.218706, 0.600263" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.136025, 0.154895, 0.197906, 0.335542, 0.719346",  \
          "0.152797, 0.171621, 0.214578, 0.352237, 0.736076",  \
          "0.197422, 0.216092, 0.258877, 0.396633, 0.780684",  \
          "0.295133, 0.314229, 0.357087, 0.494818, 0.879193",  \
          "0.459827, 0.481785, 0.526945, 0.664833, 1.0489" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.041365, 0.0595531, 0.109558, 0.290547, 0.812339",  \
          "0.0413708, 0.0595672, 0.109571, 0.290549, 0.812339",  \
          "0.0414623, 0.0596888, 0.109653, 0.290562, 0.81234",  \
          "0.0462469, 0.0630781, 0.111171, 0.290843, 0.812414",  \
          "0.0624166, 0.0771405, 0.120346, 0.294203, 0.813596" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0775111, 0.0911258, 0.122255, 0.224136, 0.511717",  \
          "0.0936518, 0.107311, 0.138702, 0.240823, 0.528472",  \
          "0.136255, 0.15027, 0.182032, 0.284562, 0.572392",  \
          "0.21864, 0.234639, 0.268921, 0.374438, 0.663486",  \
          "0.383301, 0.404745, 0.446232, 0.560682, 0.859787" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0289478, 0.0426542, 0.0797461, 0.213083, 0.597398",  \
          "0.0290265, 0.0427125, 0.0797639, 0.213082, 0.597398",  \
          "0.0307258, 0.0438354, 0.0801056, 0.213096, 0.597398",  \
          "0.0363731, 0.0482854, 0.0832125, 0.214467, 0.5974",  \
          "0.046407, 0.0572621, 0.0889637, 0.217461, 0.600115" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0848111, 0.0984504, 0.129647, 0.231619, 0.519227",  \
          "0.0998653, 0.113536, 0.144853, 0.246934, 0.534582",  \
          "0.137109, 0.151167, 0.182913, 0.285344, 0.573134",  \
          "0.210967, 0.226981, 0.26125, 0.366412, 0.655296",  \
          "0.361352, 0.382053, 0.422557, 0.535306, 0.832845" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0289531, 0.0426519, 0.0797437, 0.213082, 0.597398",  \
          "0.0289826, 0.0426804, 0.0797518, 0.213082, 0.597398",  \
          "0.0304765, 0.0436386, 0.0800373, 0.213093, 0.597398",  \
          "0.0359781, 0.048365, 0.0833427, 0.214372, 0.5974",  \
          "0.0455712, 0.0573395, 0.0897685, 0.217853, 0.600105" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00781775, 0.00838192, 0.00937741, 0.0120567, 0.0192427",  \
          "0.00782039, 0.00837195, 0.00937632, 0.0120808, 0.0192775",  \
          "0.00825356, 0.00882001, 0.00987322, 0.0126544, 0.0198919",  \
          "0.00980659, 0.0104308, 0.0116327, 0.0146626, 0.0220842",  \
          "0.0145914, 0.015331, 0.0167589, 0.0202328, 0.0281945" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0117711, 0.0119547, 0.0122518, 0.0125874, 0.012803",  \
          "0.0116465, 0.0118231, 0.0121091, 0.012447, 0.0126658",  \
          "0.0116146, 0.0117616, 0.0120115, 0.0123586, 0.0126097",  \
          "0.0118363, 0.0119305, 0.0121262, 0.0124739, 0.0127804",  \
          "0.0128795, 0.0129096, 0.0130265, 0.0133178, 0.0136475" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00818656, 0.00869726, 0.00960802, 0.0122191, 0.0193854",  \
          "0.00837689, 0.00888913, 0.00985833, 0.0125301, 0.0197153",  \
          "0.00961675, 0.0101485, 0.0111916, 0.0139867, 0.0212333",  \
          "0.0125781, 0.0131909, 0.0143741, 0.0174167, 0.0248657",  \
          "0.0191441, 0.0199414, 0.0214442, 0.0249943, 0.0330123" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00838359, 0.00889995, 0.00982704, 0.012461, 0.0196338",  \
          "0.00846775, 0.00898706, 0.00994091, 0.0126021, 0.0197862",  \
          "0.00922741, 0.00977628, 0.0108172, 0.0135789, 0.0208074",  \
          "0.011492, 0.0121033, 0.0132907, 0.0163191, 0.0237389",  \
          "0.0170743, 0.0178328, 0.0192781, 0.0227515, 0.0307" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00162209;
      rise_capacitance : 0.00203842;
      fall_capacitance : 0.00120576;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.0667319, -0.114811, -0.298667",  \
          "-0.132585, -0.178711, -0.363086",  \
          "-0.393556, -0.439648, -0.665038" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "0.0820311, 0.132161, 0.332843",  \
          "0.14401, 0.191406, 0.386719",  \
          "0.406248, 0.452343, 0.680668" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "0.137695, 0.134668, 0.305337",  \
          "0.197721, 0.194336, 0.352149",  \
          "0.46647, 0.459961, 0.654301" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.0514321, -0.0929033, -0.2806",  \
          "-0.109407, -0.144531, -0.324219",  \
          "-0.350424, -0.389844, -0.627928" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00153333;
      rise_capacitance : 0.00193357;
      fall_capacitance : 0.0011331;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.0618494, -0.109733, -0.289549",  \
          "-0.121159, -0.166016, -0.342579",  \
          "-0.359374, -0.401954, -0.625981" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "0.0771486, 0.12666, 0.325522",  \
          "0.133008, 0.178711, 0.369336",  \
          "0.370281, 0.414649, 0.638671" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "0.145183, 0.141993, 0.32601",  \
          "0.198698, 0.195313, 0.368751",  \
          "0.442383, 0.437501, 0.637693" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.0582681, -0.103125, -0.303546",  \
          "-0.111588, -0.151367, -0.345117",  \
          "-0.328611, -0.368555, -0.611331" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00252931;
      rise_capacitance : 0.00257679;
      fall_capacitance : 0.00248183;
      min_pulse_width_high : 0.487469;
      min_pulse_width_low : 0.675771;
    }
  }
  cell (ibd_dor2_1) {
    area : 19.3536;
    cell_leakage_power : 115.584;
    leakage_power () {
      value : 75.6953;
      when : "!A&!B&!CLK";
    }
    leakage_power () {
      value : 152.008;
      when : "!A&!B&CLK";
    }
    leakage_power () {
      value : 92.9029;
      when : "!A&B&!CLK";
    }
    leakage_power () {
      value : 128.93;
      when : "!A&B&CLK";
    }
    leakage_power () {
      value : 92.9029;
      when : "A&!B&!CLK";
    }
    leakage_power () {
      value : 128.93;
      when : "A&!B&CLK";
    }
    leakage_power () {
      value : 91.9502;
      when : "A&B&!CLK";
    }
    leakage_power () {
      value : 161.352;
      when : "A&B&CLK";
    }
    pin (Y) {
      direction : "output";
      function : "(A | B) & CLK";
      max_capacitance : 0.12;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0729688, 0.0852829, 0.114427, 0.211982, 0.488708",  \
          "0.0890824, 0.101388, 0.130646, 0.228342, 0.505118",  \
          "0.125228, 0.137948, 0.16752, 0.265481, 0.54239",  \
          "0.191085, 0.20574, 0.237513, 0.337632, 0.615512",  \
          "0.31923, 0.338603, 0.376322, 0.482773, 0.767956" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0249778, 0.0385792, 0.0757832, 0.208677, 0.589955",  \
          "0.0250265, 0.0386099, 0.0757883, 0.208677, 0.589955",  \
          "0.0267396, 0.0397188, 0.0761415, 0.208682, 0.589955",  \
          "0.0327637, 0.0448401, 0.0794345, 0.209918, 0.589961",  \
          "0.0436105, 0.0552866, 0.0870104, 0.213677, 0.592853" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.124145, 0.142612, 0.184943, 0.321579, 0.704635",  \
          "0.140791, 0.159197, 0.201465, 0.338139, 0.721241",  \
          "0.184971, 0.203198, 0.245307, 0.38213, 0.765477",  \
          "0.275864, 0.294909, 0.337517, 0.474383, 0.85798",  \
          "0.423017, 0.445206, 0.490434, 0.627859, 1.01148" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0388234, 0.0569868, 0.10695, 0.288009, 0.80998",  \
          "0.0388336, 0.0570077, 0.106964, 0.28801, 0.80998",  \
          "0.0389993, 0.0571713, 0.107045, 0.288017, 0.80998",  \
          "0.0449989, 0.0616917, 0.109355, 0.28842, 0.810047",  \
          "0.0606882, 0.0755582, 0.118516, 0.292024, 0.811398" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0652559, 0.0774081, 0.106391, 0.203854, 0.480558",  \
          "0.0823462, 0.0945475, 0.123737, 0.221407, 0.498185",  \
          "0.122749, 0.13545, 0.165021, 0.262961, 0.539883",  \
          "0.195611, 0.210371, 0.242153, 0.342668, 0.620734",  \
          "0.334336, 0.354712, 0.393507, 0.501633, 0.78846" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0250075, 0.0386081, 0.0757964, 0.208677, 0.589955",  \
          "0.0251056, 0.0386726, 0.0758094, 0.208677, 0.589955",  \
          "0.02735, 0.0401684, 0.076343, 0.208685, 0.589955",  \
          "0.0338049, 0.0451043, 0.0793284, 0.210089, 0.58996",  \
          "0.0450444, 0.0554801, 0.0860729, 0.213061, 0.592923" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0648178, 0.0768483, 0.105664, 0.202977, 0.479616",  \
          "0.0819068, 0.0940499, 0.123129, 0.220632, 0.497311",  \
          "0.122255, 0.134905, 0.164436, 0.262249, 0.539043",  \
          "0.195169, 0.209917, 0.241648, 0.341974, 0.619928",  \
          "0.333877, 0.35426, 0.393048, 0.501101, 0.787706" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0250214, 0.0386312, 0.0758085, 0.208678, 0.589955",  \
          "0.0251418, 0.0386965, 0.0758201, 0.208677, 0.589955",  \
          "0.0273287, 0.0401602, 0.0763535, 0.208686, 0.589955",  \
          "0.0338397, 0.0451028, 0.0792331, 0.209975, 0.589961",  \
          "0.0450836, 0.0555074, 0.086055, 0.212933, 0.592752" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00738015, 0.00785813, 0.00870914, 0.0111677, 0.0179611",  \
          "0.00738589, 0.00786076, 0.00874357, 0.0112402, 0.0180463",  \
          "0.00799966, 0.00850454, 0.00946524, 0.0120615, 0.0189151",  \
          "0.00988183, 0.0104569, 0.0115642, 0.0144036, 0.0214375",  \
          "0.0149485, 0.0156659, 0.0170235, 0.0202807, 0.0277974" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0126864, 0.0128676, 0.0131404, 0.0134195, 0.013587",  \
          "0.0125295, 0.0127006, 0.0129608, 0.0132457, 0.0134183",  \
          "0.0124847, 0.0126206, 0.012849, 0.0131557, 0.013367",  \
          "0.0127664, 0.0128524, 0.0130316, 0.0133444, 0.0136096",  \
          "0.0140126, 0.0140384, 0.0141442, 0.0144091, 0.0147005" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0078841, 0.00831747, 0.00912671, 0.0115643, 0.0183534",  \
          "0.00808954, 0.00853766, 0.00940775, 0.0119045, 0.0187146",  \
          "0.00924762, 0.009732, 0.010686, 0.0132992, 0.020169",  \
          "0.011921, 0.0124978, 0.0135994, 0.0164449, 0.0235049",  \
          "0.0178351, 0.0185974, 0.0200186, 0.0233492, 0.0309244" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00785696, 0.00825663, 0.00902135, 0.011421, 0.0181938",  \
          "0.00806074, 0.00849302, 0.00933431, 0.0117889, 0.0185742",  \
          "0.0092173, 0.00969432, 0.0106332, 0.0132123, 0.0200478",  \
          "0.0118912, 0.0124651, 0.0135593, 0.0163834, 0.0234077",  \
          "0.017803, 0.0185638, 0.0199823, 0.0233033, 0.030856" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00173547;
      rise_capacitance : 0.00219172;
      fall_capacitance : 0.00127922;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.052409, -0.104264, -0.28841",  \
          "-0.115267, -0.163086, -0.347461",  \
          "-0.33675, -0.383398, -0.611332" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "0.0621749, 0.11683, 0.321614",  \
          "0.12487, 0.174805, 0.37168",  \
          "0.35205, 0.398242, 0.628912" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "0.124349, 0.124512, 0.310548",  \
          "0.182911, 0.181641, 0.353516",  \
          "0.41618, 0.411329, 0.612304" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.043945, -0.0922521, -0.284665",  \
          "-0.0998693, -0.139648, -0.325585",  \
          "-0.302568, -0.342773, -0.584963" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00163628;
      rise_capacitance : 0.00201252;
      fall_capacitance : 0.00126005;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.0530601, -0.105111, -0.291991",  \
          "-0.11569, -0.163086, -0.349023",  \
          "-0.33675, -0.384961, -0.614262" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "0.0631509, 0.117806, 0.324382",  \
          "0.125423, 0.175781, 0.372656",  \
          "0.351238, 0.399218, 0.629882" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "0.123372, 0.123958, 0.30957",  \
          "0.182357, 0.180664, 0.352539",  \
          "0.415201, 0.410351, 0.611324" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.0432939, -0.0914057, -0.284665",  \
          "-0.0990229, -0.139648, -0.324023",  \
          "-0.302568, -0.342773, -0.584963" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00277211;
      rise_capacitance : 0.00281243;
      fall_capacitance : 0.0027318;
      min_pulse_width_high : 0.482665;
      min_pulse_width_low : 0.624607;
    }
  }
  cell (ibd_dff2_1) {
    area : 65.3184;
    cell_leakage_power : 450.367;
    leakage_power () {
      value : 408.034;
      when : "!CLK&!D0&D1&!Q0&Q1";
    }
    leakage_power () {
      value : 495.676;
      when : "!CLK&D0&!D1&!Q0&Q1";
    }
    leakage_power () {
      value : 428.559;
      when : "CLK&!D0&D1&!Q0&Q1";
    }
    leakage_power () {
      value : 469.2;
      when : "CLK&D0&!D1&!Q0&Q1";
    }
    ff (IQ0, IQN0) {
      clocked_on : "CLK";
      next_state : "D0";
    }
    ff (IQ1, IQN1) {
      clocked_on : "CLK";
      next_state : "D1";
    }
    pin (Q0) {
      direction : "output";
      function : "IQ0";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.183695, 0.189391, 0.203511, 0.26422, 0.578978",  \
          "0.200947, 0.206647, 0.220786, 0.281498, 0.596283",  \
          "0.246168, 0.251852, 0.26597, 0.326693, 0.64149",  \
          "0.325878, 0.331554, 0.345643, 0.406338, 0.721132",  \
          "0.441815, 0.447569, 0.461769, 0.522489, 0.837366" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.0239929, 0.0284216, 0.0428882, 0.12446, 0.578533",  \
          "0.0238124, 0.0284318, 0.0428861, 0.124458, 0.57856",  \
          "0.024043, 0.0284008, 0.0428487, 0.124478, 0.578565",  \
          "0.0237229, 0.0283264, 0.0428277, 0.124451, 0.578563",  \
          "0.0241922, 0.0288642, 0.0430428, 0.124494, 0.578606" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.124167, 0.129654, 0.1431, 0.196463, 0.463511",  \
          "0.140976, 0.146488, 0.15995, 0.213318, 0.48037",  \
          "0.178484, 0.183982, 0.197436, 0.250827, 0.517914",  \
          "0.237619, 0.243193, 0.256756, 0.310307, 0.577452",  \
          "0.329545, 0.335528, 0.349832, 0.404372, 0.671585" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.0222042, 0.0263449, 0.0383239, 0.102189, 0.463223",  \
          "0.0222822, 0.0263354, 0.0384337, 0.102197, 0.463221",  \
          "0.0223574, 0.0263615, 0.0384574, 0.102192, 0.463245",  \
          "0.0230165, 0.0270269, 0.0389977, 0.102317, 0.463275",  \
          "0.0261107, 0.0297543, 0.0412438, 0.103406, 0.463034" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.0118529, 0.0118814, 0.0119498, 0.0120594, 0.0121579",  \
          "0.0119437, 0.0119861, 0.0120541, 0.0121896, 0.0122703",  \
          "0.0121874, 0.0122153, 0.0122882, 0.0124351, 0.0125048",  \
          "0.0125952, 0.0126265, 0.0126976, 0.012841, 0.0129302",  \
          "0.0134564, 0.0134842, 0.0135477, 0.0136889, 0.0137957" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.00880839, 0.00889126, 0.00894335, 0.00903403, 0.00913693",  \
          "0.00861157, 0.00865241, 0.00874308, 0.00887308, 0.00893687",  \
          "0.00848173, 0.00851997, 0.00861313, 0.00873906, 0.00880534",  \
          "0.00869175, 0.00872211, 0.00879582, 0.00893377, 0.00902958",  \
          "0.00965888, 0.00967417, 0.00972981, 0.00986282, 0.00997577" \
          );
        }
      }
    }
    pin (Q1) {
      direction : "output";
      function : "IQ1";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.183717, 0.189413, 0.203533, 0.264242, 0.579",  \
          "0.20097, 0.206671, 0.22081, 0.281521, 0.596306",  \
          "0.246185, 0.25187, 0.265988, 0.32671, 0.641507",  \
          "0.325888, 0.331565, 0.345653, 0.406349, 0.721143",  \
          "0.441821, 0.447576, 0.461775, 0.522496, 0.837373" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.0239956, 0.0284211, 0.0428876, 0.124461, 0.578533",  \
          "0.0238112, 0.0284285, 0.0428872, 0.124457, 0.57856",  \
          "0.0240434, 0.0284042, 0.0428495, 0.124479, 0.578565",  \
          "0.023723, 0.0283251, 0.042828, 0.124452, 0.578564",  \
          "0.0241921, 0.0288637, 0.0430434, 0.124493, 0.578606" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.124227, 0.129714, 0.143162, 0.196527, 0.463575",  \
          "0.14102, 0.146533, 0.159996, 0.213364, 0.480416",  \
          "0.178508, 0.184006, 0.19746, 0.250852, 0.517938",  \
          "0.237628, 0.243202, 0.256765, 0.310316, 0.577461",  \
          "0.329547, 0.33553, 0.349835, 0.404375, 0.671588" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.0222159, 0.0263478, 0.0383215, 0.102191, 0.463223",  \
          "0.0222832, 0.0263427, 0.0384363, 0.102199, 0.463221",  \
          "0.0223591, 0.0263632, 0.0384602, 0.102192, 0.463245",  \
          "0.0230167, 0.0270265, 0.038998, 0.102317, 0.463275",  \
          "0.0261108, 0.029755, 0.0412438, 0.103406, 0.463034" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.0118529, 0.0118814, 0.0119498, 0.0120594, 0.0121579",  \
          "0.0119437, 0.0119861, 0.0120541, 0.0121896, 0.0122703",  \
          "0.0121874, 0.0122153, 0.0122882, 0.0124351, 0.0125048",  \
          "0.0125952, 0.0126265, 0.0126976, 0.012841, 0.0129302",  \
          "0.0134564, 0.0134842, 0.0135477, 0.0136889, 0.0137957" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.00880839, 0.00889126, 0.00894335, 0.00903403, 0.00913693",  \
          "0.00861157, 0.00865241, 0.00874308, 0.00887308, 0.00893687",  \
          "0.00848173, 0.00851997, 0.00861313, 0.00873906, 0.00880534",  \
          "0.00869175, 0.00872211, 0.00879582, 0.00893377, 0.00902958",  \
          "0.00965888, 0.00967417, 0.00972981, 0.00986282, 0.00997577" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.0136473;
      rise_capacitance : 0.0137378;
      fall_capacitance : 0.0135568;
      clock : true;
      min_pulse_width_high : 0.428614;
      min_pulse_width_low : 0.392682;
      internal_power () {
        rise_power (pin_energy_5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          values ("0.000119984, -0.000450432, -0.000770216, -0.000497968, 0.0011232");
        }
        fall_power (pin_energy_5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          values ("0.0203613, 0.0198368, 0.0196396, 0.0200181, 0.0215875");
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00196064;
      rise_capacitance : 0.00197343;
      fall_capacitance : 0.00194786;
      internal_power () {
        rise_power (pin_energy_5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          values ("0.00718057, 0.00707312, 0.00696781, 0.00701776, 0.00761881");
        }
        fall_power (pin_energy_5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          values ("0.00857093, 0.00853173, 0.00847525, 0.00854947, 0.00919885");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "0.078125, 0.0334636, -0.0429704",  \
          "0.126562, 0.0859375, -0.00156245",  \
          "0.322263, 0.254687, 0.121096" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "0.14974, 0.184766, 0.395185",  \
          "0.196615, 0.230469, 0.43047",  \
          "0.366539, 0.38672, 0.558595" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.00520834, 0.0250001, 0.0917969",  \
          "-0.0477865, -0.015625, 0.053125",  \
          "-0.123047, -0.096875, -0.01562" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.0807298, -0.140756, -0.330076",  \
          "-0.127214, -0.179688, -0.360938",  \
          "-0.2513, -0.292188, -0.46094" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00195957;
      rise_capacitance : 0.00197127;
      fall_capacitance : 0.00194787;
      internal_power () {
        rise_power (pin_energy_5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          values ("0.00692521, 0.0068824, 0.00680806, 0.00685185, 0.00744294");
        }
        fall_power (pin_energy_5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          values ("0.00857287, 0.00853371, 0.00847549, 0.00855313, 0.00920106");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "0.078125, 0.0334636, -0.0429704",  \
          "0.126562, 0.0859375, -0.00156245",  \
          "0.322263, 0.254687, 0.121096" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "0.14974, 0.184766, 0.395185",  \
          "0.196615, 0.230469, 0.43047",  \
          "0.366539, 0.38672, 0.558595" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.00520834, 0.0250001, 0.0917969",  \
          "-0.0477865, -0.015625, 0.053125",  \
          "-0.123047, -0.096875, -0.01562" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.0807298, -0.140756, -0.330076",  \
          "-0.127214, -0.179688, -0.360938",  \
          "-0.2513, -0.292188, -0.46094" \
          );
        }
      }
    }
  }
  cell (ibd_tap_1) {
    area : 4.8384;
    cell_footprint : "tap";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
  cell (ibd_fill_1) {
    area : 2.4192;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
}
