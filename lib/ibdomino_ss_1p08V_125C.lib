library (ibdomino_ss_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (ibdomino_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ibdomino_ss_1p08V_125C;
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
  cell (ibd_inv_4) {
    area : 9.6768;
    cell_leakage_power : 1090.53;
    leakage_power () {
      value : 560.504;
      when : "!A";
    }
    leakage_power () {
      value : 1620.56;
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
          "0.0220077, 0.0356391, 0.0783634, 0.212046, 0.656529",  \
          "0.0366086, 0.0531422, 0.0958867, 0.229905, 0.674582",  \
          "0.0561643, 0.0867321, 0.14082, 0.274834, 0.719752",  \
          "0.0806018, 0.132392, 0.227172, 0.383669, 0.828448",  \
          "0.111529, 0.193711, 0.354235, 0.621431, 1.1014" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.002, 0.012, 0.045, 0.15, 0.5");
          values ( \
          "0.0121101, 0.0302695, 0.0902397, 0.281064, 0.917169",  \
          "0.0213091, 0.0335528, 0.0902396, 0.281064, 0.917169",  \
          "0.0406692, 0.0579284, 0.0995897, 0.281064, 0.917169",  \
          "0.0730809, 0.104068, 0.15793, 0.297189, 0.917169",  \
          "0.131835, 0.184806, 0.280819, 0.433376, 0.935283" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.002, 0.012, 0.045, 0.15, 0.5");
          values ( \
          "0.0199054, 0.0305239, 0.0635746, 0.167172, 0.511817",  \
          "0.0337135, 0.0484224, 0.0817111, 0.185538, 0.530296",  \
          "0.0525587, 0.0798391, 0.127632, 0.231672, 0.576533",  \
          "0.0765168, 0.123595, 0.208387, 0.343427, 0.6878",  \
          "0.106451, 0.183149, 0.329355, 0.568083, 0.967556" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.002, 0.012, 0.045, 0.15, 0.5");
          values ( \
          "0.00898107, 0.0218715, 0.0652689, 0.203361, 0.663689",  \
          "0.0177944, 0.0262441, 0.0652694, 0.203361, 0.663689",  \
          "0.0360237, 0.0498006, 0.0779613, 0.203361, 0.663689",  \
          "0.0679806, 0.0936251, 0.136275, 0.227694, 0.663689",  \
          "0.127163, 0.173623, 0.252433, 0.372063, 0.698912" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.002, 0.012, 0.045, 0.15, 0.5");
          values ( \
          "0.00873411, 0.00919506, 0.00959484, 0.00977286, 0.00983277",  \
          "0.0085404, 0.00879949, 0.00926039, 0.00962483, 0.00978409",  \
          "0.00878289, 0.0087709, 0.00896926, 0.00937301, 0.00967807",  \
          "0.00992499, 0.00954083, 0.0092263, 0.00924297, 0.00953184",  \
          "0.0135459, 0.0124865, 0.0111951, 0.010135, 0.00969166" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.002, 0.012, 0.045, 0.15, 0.5");
          values ( \
          "-0.00198306, -0.00149947, -0.00116135, -0.00102656, -0.000980112",  \
          "-0.0022579, -0.00192862, -0.00144707, -0.00114541, -0.00102267",  \
          "-0.00202903, -0.00201299, -0.00173951, -0.00133908, -0.00109918",  \
          "-0.000833472, -0.00121155, -0.00150389, -0.00143034, -0.00118317",  \
          "0.00290293, 0.0019026, 0.000591083, -0.000487164, -0.00092727" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00950194;
      rise_capacitance : 0.0095013;
      fall_capacitance : 0.00950259;
    }
  }
  cell (ibd_dand2_1) {
    area : 16.9344;
    cell_leakage_power : 478.586;
    leakage_power () {
      value : 409.286;
      when : "!A&!B&!CLK";
    }
    leakage_power () {
      value : 427.726;
      when : "!A&!B&CLK";
    }
    leakage_power () {
      value : 427.178;
      when : "!A&B&!CLK";
    }
    leakage_power () {
      value : 557.765;
      when : "!A&B&CLK";
    }
    leakage_power () {
      value : 426.055;
      when : "A&!B&!CLK";
    }
    leakage_power () {
      value : 536.048;
      when : "A&!B&CLK";
    }
    leakage_power () {
      value : 531.944;
      when : "A&B&!CLK";
    }
    leakage_power () {
      value : 512.686;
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
          "0.139864, 0.163429, 0.215704, 0.38585, 0.866395",  \
          "0.156076, 0.179586, 0.231904, 0.402123, 0.882685",  \
          "0.193341, 0.216878, 0.269447, 0.439945, 0.920609",  \
          "0.275424, 0.300912, 0.355632, 0.527358, 1.00852",  \
          "0.448624, 0.479602, 0.541441, 0.722185, 1.20965" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0402578, 0.0625175, 0.12275, 0.340284, 0.967545",  \
          "0.0402626, 0.0625275, 0.122754, 0.340284, 0.967545",  \
          "0.0403848, 0.0626196, 0.122781, 0.340285, 0.967545",  \
          "0.0447221, 0.0661762, 0.124602, 0.34037, 0.967545",  \
          "0.0546234, 0.0756432, 0.132101, 0.344684, 0.968106" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.115303, 0.140478, 0.200496, 0.401568, 0.970375",  \
          "0.13281, 0.157916, 0.217962, 0.419116, 0.987987",  \
          "0.177695, 0.202605, 0.262681, 0.464161, 1.03331",  \
          "0.264978, 0.290666, 0.351044, 0.552642, 1.12213",  \
          "0.40027, 0.429316, 0.491295, 0.693163, 1.2627" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0415234, 0.0691748, 0.144851, 0.413611, 1.18346",  \
          "0.0415438, 0.0691966, 0.144856, 0.413611, 1.18346",  \
          "0.0416906, 0.0692781, 0.14486, 0.413605, 1.18346",  \
          "0.0472924, 0.0728746, 0.146248, 0.413814, 1.18351",  \
          "0.0628116, 0.084957, 0.152775, 0.416505, 1.18441" \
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
          "0.122191, 0.14567, 0.197848, 0.367996, 0.848561",  \
          "0.137602, 0.161036, 0.213443, 0.383784, 0.864395",  \
          "0.183084, 0.206527, 0.259307, 0.430178, 0.911005",  \
          "0.288137, 0.313712, 0.3687, 0.540879, 1.02234",  \
          "0.502343, 0.534803, 0.597958, 0.780586, 1.26893" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0402596, 0.0625227, 0.122756, 0.340284, 0.967545",  \
          "0.040292, 0.0625602, 0.122766, 0.340284, 0.967545",  \
          "0.0405525, 0.0627568, 0.122829, 0.340286, 0.967545",  \
          "0.045485, 0.0665615, 0.124696, 0.340358, 0.967545",  \
          "0.0567461, 0.0756315, 0.13075, 0.344238, 0.967786" \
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
          "0.133238, 0.156703, 0.209004, 0.379317, 0.859957",  \
          "0.149407, 0.172861, 0.225211, 0.395572, 0.876229",  \
          "0.190295, 0.213813, 0.26649, 0.437167, 0.917946",  \
          "0.285396, 0.310873, 0.365633, 0.53756, 1.01887",  \
          "0.485619, 0.517034, 0.578955, 0.759747, 1.24705" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0402668, 0.0625318, 0.122756, 0.340284, 0.967545",  \
          "0.0402738, 0.0625395, 0.122759, 0.340284, 0.967545",  \
          "0.0404538, 0.0626727, 0.122798, 0.340285, 0.967545",  \
          "0.0451047, 0.0663372, 0.124541, 0.340355, 0.967545",  \
          "0.0555695, 0.0756641, 0.131345, 0.344174, 0.967885" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00505972, 0.00551412, 0.00629928, 0.00848714, 0.0144364",  \
          "0.00501427, 0.00546253, 0.00625097, 0.00844682, 0.0143985",  \
          "0.00517186, 0.00561614, 0.00642703, 0.00865474, 0.014622",  \
          "0.00603845, 0.0065248, 0.00742895, 0.00977255, 0.0158012",  \
          "0.0087426, 0.00932245, 0.0103951, 0.0130444, 0.0193679" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00871086, 0.00884409, 0.00898824, 0.0091271, 0.00924095",  \
          "0.00860913, 0.00873566, 0.00888025, 0.00902568, 0.00914181",  \
          "0.00851401, 0.00862025, 0.00876616, 0.00893707, 0.0090736",  \
          "0.008588, 0.00866842, 0.00880143, 0.00899173, 0.0091561",  \
          "0.00915975, 0.00920551, 0.00930546, 0.00948764, 0.00966947" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00567639, 0.00612273, 0.00689683, 0.00908392, 0.0150357",  \
          "0.00571064, 0.00614795, 0.00694237, 0.00915042, 0.0151091",  \
          "0.00626033, 0.00668699, 0.00751231, 0.00978029, 0.0157678",  \
          "0.0079988, 0.00848012, 0.00938827, 0.0117756, 0.0178434",  \
          "0.0118991, 0.0125266, 0.0136522, 0.0163559, 0.0227277" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00582155, 0.00626517, 0.00705107, 0.00925664, 0.0152172",  \
          "0.0058332, 0.00627464, 0.00706475, 0.00927561, 0.0152388",  \
          "0.00613354, 0.00657263, 0.00739212, 0.0096397, 0.015621",  \
          "0.0073759, 0.00785676, 0.00876491, 0.011134, 0.0171835",  \
          "0.0106129, 0.0112071, 0.0122909, 0.0149502, 0.0212859" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.0015247;
      rise_capacitance : 0.00191492;
      fall_capacitance : 0.00113449;
    }
    pin (B) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00140092;
      rise_capacitance : 0.00177421;
      fall_capacitance : 0.00102763;
    }
    pin (CLK) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00279852;
      rise_capacitance : 0.00284083;
      fall_capacitance : 0.0027562;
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
