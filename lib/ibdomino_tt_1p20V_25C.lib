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
    area : 16.9344;
    cell_leakage_power : 101.007;
    leakage_power () {
      value : 67.7867;
      when : "!A&!B&!CLK";
    }
    leakage_power () {
      value : 96.9122;
      when : "!A&!B&CLK";
    }
    leakage_power () {
      value : 73.6796;
      when : "!A&B&!CLK";
    }
    leakage_power () {
      value : 150.029;
      when : "!A&B&CLK";
    }
    leakage_power () {
      value : 69.6692;
      when : "A&!B&!CLK";
    }
    leakage_power () {
      value : 114.549;
      when : "A&!B&CLK";
    }
    leakage_power () {
      value : 86.9454;
      when : "A&B&!CLK";
    }
    leakage_power () {
      value : 148.488;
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
          "0.0788172, 0.0925032, 0.123406, 0.225034, 0.512527",  \
          "0.0932311, 0.106938, 0.137925, 0.239616, 0.527123",  \
          "0.124873, 0.139193, 0.17067, 0.272625, 0.560221",  \
          "0.184314, 0.201023, 0.235501, 0.340382, 0.629278",  \
          "0.307058, 0.32882, 0.369974, 0.482847, 0.780504" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0233065, 0.0370444, 0.0741312, 0.207633, 0.592121",  \
          "0.0233328, 0.0370644, 0.0741366, 0.207632, 0.592122",  \
          "0.0247654, 0.038062, 0.0744776, 0.207643, 0.592121",  \
          "0.0296771, 0.0426133, 0.077792, 0.20896, 0.592128",  \
          "0.0380808, 0.0510638, 0.0844647, 0.212774, 0.595013" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.120617, 0.141546, 0.18948, 0.346159, 0.786982",  \
          "0.137501, 0.158395, 0.206289, 0.362999, 0.80385",  \
          "0.182202, 0.202951, 0.250708, 0.407523, 0.848546",  \
          "0.275537, 0.297084, 0.345104, 0.501872, 0.943092",  \
          "0.42955, 0.454526, 0.504866, 0.661742, 1.10283" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.037498, 0.05834, 0.116082, 0.325231, 0.92739",  \
          "0.0375005, 0.0583502, 0.116091, 0.325232, 0.92739",  \
          "0.0375965, 0.0584515, 0.11614, 0.325237, 0.92739",  \
          "0.0430356, 0.0622215, 0.117767, 0.325533, 0.927458",  \
          "0.0574986, 0.0747065, 0.125305, 0.328164, 0.9285" \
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
          "0.0682258, 0.0819072, 0.112802, 0.214425, 0.501904",  \
          "0.0845921, 0.0983357, 0.129473, 0.231279, 0.518811",  \
          "0.126251, 0.140739, 0.17246, 0.274666, 0.562357",  \
          "0.205315, 0.222326, 0.257095, 0.362924, 0.652125",  \
          "0.363707, 0.387211, 0.430234, 0.545831, 0.845973" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0233125, 0.0370445, 0.0741339, 0.207632, 0.592122",  \
          "0.0234023, 0.0371083, 0.0741473, 0.207633, 0.592121",  \
          "0.0254532, 0.0385514, 0.0746363, 0.207647, 0.592121",  \
          "0.0308911, 0.0427601, 0.0775972, 0.20915, 0.592124",  \
          "0.0398499, 0.051063, 0.0828872, 0.211872, 0.594955" \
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
          "0.0753228, 0.0890035, 0.11995, 0.221646, 0.50916",  \
          "0.0905071, 0.104237, 0.13529, 0.237063, 0.524604",  \
          "0.127093, 0.141546, 0.17317, 0.275263, 0.562926",  \
          "0.198229, 0.215158, 0.249795, 0.355045, 0.644012",  \
          "0.343263, 0.365844, 0.407676, 0.521205, 0.819435" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0233134, 0.0370434, 0.0741321, 0.207633, 0.592122",  \
          "0.0233593, 0.0370766, 0.0741394, 0.207633, 0.592121",  \
          "0.0251846, 0.0383261, 0.0745462, 0.207645, 0.592122",  \
          "0.0305158, 0.0429549, 0.0777913, 0.209009, 0.592125",  \
          "0.0392334, 0.051467, 0.0839291, 0.212238, 0.594887" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00589496, 0.00639544, 0.00728545, 0.00988456, 0.0170419",  \
          "0.00591429, 0.00641668, 0.00732481, 0.00993927, 0.0171007",  \
          "0.00639317, 0.0069389, 0.00792443, 0.0106073, 0.0177943",  \
          "0.00801879, 0.00864993, 0.00981882, 0.0127612, 0.0201186",  \
          "0.0128071, 0.0135902, 0.0150325, 0.018458, 0.0263417" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0102571, 0.0103892, 0.0105902, 0.0108061, 0.0109525",  \
          "0.0101416, 0.0102687, 0.0104618, 0.0106814, 0.0108296",  \
          "0.010121, 0.0102235, 0.0103934, 0.0106247, 0.0107959",  \
          "0.0103856, 0.0104457, 0.0105763, 0.0108075, 0.0110121",  \
          "0.0114572, 0.0114627, 0.0115317, 0.0117218, 0.0119413" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00631354, 0.00681302, 0.00770087, 0.0102985, 0.0174534",  \
          "0.00655314, 0.00705721, 0.00799798, 0.0106416, 0.0178098",  \
          "0.00781824, 0.00835703, 0.00938167, 0.0121353, 0.0193553",  \
          "0.010705, 0.0113513, 0.0125413, 0.0155555, 0.0229781",  \
          "0.0170729, 0.0179413, 0.0194983, 0.0230628, 0.0310719" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00650517, 0.00700407, 0.00790356, 0.0105189, 0.0176827",  \
          "0.00661489, 0.00712047, 0.00804347, 0.0106781, 0.0178482",  \
          "0.00740475, 0.00795456, 0.00896793, 0.0116888, 0.0188958",  \
          "0.00963278, 0.0102702, 0.0114555, 0.014444, 0.0218358",  \
          "0.0150661, 0.0158858, 0.0173731, 0.0208468, 0.0287728" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.0016307;
      rise_capacitance : 0.00206977;
      fall_capacitance : 0.00119163;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.0605471, -0.107292, -0.286296",  \
          "-0.125488, -0.169922, -0.351172",  \
          "-0.379395, -0.424609, -0.653318" \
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
          "0.0761722, 0.124772, 0.323242",  \
          "0.137468, 0.183594, 0.374219",  \
          "0.391276, 0.436719, 0.664059" \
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
          "0.129232, 0.125748, 0.297365",  \
          "0.188802, 0.18457, 0.342382",  \
          "0.451336, 0.443945, 0.641601" \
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
          "-0.0488281, -0.0905271, -0.275062",  \
          "-0.106185, -0.142578, -0.320703",  \
          "-0.343096, -0.38164, -0.623049" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.0015008;
      rise_capacitance : 0.00192868;
      fall_capacitance : 0.00107291;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.0563156, -0.102214, -0.277179",  \
          "-0.114909, -0.157227, -0.329102",  \
          "-0.347003, -0.388477, -0.614261" \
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
          "0.0712887, 0.119693, 0.315915",  \
          "0.126888, 0.170898, 0.356835",  \
          "0.357093, 0.399023, 0.625002" \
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
          "0.136393, 0.133203, 0.31722",  \
          "0.189485, 0.186523, 0.35996",  \
          "0.428222, 0.42246, 0.625973" \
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
          "-0.0559902, -0.100196, -0.298826",  \
          "-0.107813, -0.148438, -0.340626",  \
          "-0.32031, -0.360938, -0.605471" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.0025296;
      rise_capacitance : 0.00257374;
      fall_capacitance : 0.00248546;
      min_pulse_width_high : 0.469284;
      min_pulse_width_low : 0.640335;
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
