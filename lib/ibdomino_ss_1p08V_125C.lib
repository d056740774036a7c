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
    area : 19.3536;
    cell_leakage_power : 493.75;
    leakage_power () {
      value : 438.381;
      when : "!A&!B&!CLK";
    }
    leakage_power () {
      value : 488.747;
      when : "!A&!B&CLK";
    }
    leakage_power () {
      value : 450.798;
      when : "!A&B&!CLK";
    }
    leakage_power () {
      value : 628.796;
      when : "!A&B&CLK";
    }
    leakage_power () {
      value : 449.966;
      when : "A&!B&!CLK";
    }
    leakage_power () {
      value : 605.409;
      when : "A&!B&CLK";
    }
    leakage_power () {
      value : 562.048;
      when : "A&B&!CLK";
    }
    leakage_power () {
      value : 325.859;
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
          "0.144553, 0.166087, 0.21515, 0.37537, 0.827434",  \
          "0.161732, 0.183218, 0.232338, 0.392639, 0.844722",  \
          "0.199442, 0.220941, 0.270254, 0.43086, 0.883071",  \
          "0.280517, 0.303508, 0.354408, 0.515905, 0.968529",  \
          "0.446977, 0.474769, 0.532176, 0.701643, 1.15989" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0453757, 0.066502, 0.123778, 0.329804, 0.923648",  \
          "0.0453813, 0.0665099, 0.123782, 0.329804, 0.923648",  \
          "0.0454728, 0.0665831, 0.123808, 0.329805, 0.923648",  \
          "0.0497083, 0.0699934, 0.125528, 0.329899, 0.923648",  \
          "0.0610087, 0.0805976, 0.13384, 0.334415, 0.924388" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.214665, 0.245836, 0.31797, 0.551467, 1.20406",  \
          "0.231722, 0.262861, 0.334979, 0.568512, 1.22114",  \
          "0.277675, 0.308683, 0.380608, 0.614214, 1.26705",  \
          "0.389909, 0.420635, 0.492288, 0.726126, 1.37957",  \
          "0.613131, 0.646213, 0.719025, 0.952349, 1.60583" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0674422, 0.0984352, 0.183649, 0.490434, 1.3724",  \
          "0.0674439, 0.0984419, 0.183653, 0.490434, 1.3724",  \
          "0.0674692, 0.0985001, 0.183703, 0.490442, 1.3724",  \
          "0.0681312, 0.0989971, 0.183921, 0.490467, 1.37241",  \
          "0.0848258, 0.111772, 0.190699, 0.492077, 1.37282" \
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
          "0.125127, 0.146205, 0.194682, 0.354546, 0.806506",  \
          "0.140349, 0.161551, 0.210347, 0.3704, 0.822395",  \
          "0.185232, 0.206608, 0.255929, 0.416517, 0.868689",  \
          "0.287604, 0.310608, 0.361854, 0.523563, 0.976223",  \
          "0.494498, 0.523231, 0.58142, 0.75243, 1.21169" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0453861, 0.0665364, 0.123815, 0.329807, 0.923648",  \
          "0.0454298, 0.0665739, 0.123823, 0.329807, 0.923648",  \
          "0.0457115, 0.0667747, 0.123888, 0.329809, 0.923648",  \
          "0.0506916, 0.0706906, 0.125967, 0.329918, 0.923648",  \
          "0.0626415, 0.0801123, 0.132152, 0.33411, 0.924275" \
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
          "0.136513, 0.157676, 0.206333, 0.366363, 0.818387",  \
          "0.152554, 0.173737, 0.222475, 0.382563, 0.834606",  \
          "0.192881, 0.214272, 0.263416, 0.423823, 0.875976",  \
          "0.285797, 0.308816, 0.359891, 0.521377, 0.973948",  \
          "0.479594, 0.507542, 0.564797, 0.734322, 1.19259" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0453878, 0.0665362, 0.123809, 0.329806, 0.923648",  \
          "0.0454015, 0.0665468, 0.123811, 0.329806, 0.923648",  \
          "0.0455924, 0.0666806, 0.123854, 0.329808, 0.923648",  \
          "0.0503263, 0.0704457, 0.125767, 0.329908, 0.923648",  \
          "0.0614739, 0.0801088, 0.132739, 0.334058, 0.924295" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00653295, 0.00695826, 0.00770594, 0.00977334, 0.0153666",  \
          "0.00650387, 0.0069228, 0.00767557, 0.00975236, 0.0153482",  \
          "0.0066269, 0.00704175, 0.00781265, 0.00992616, 0.0155403",  \
          "0.0073953, 0.00785254, 0.00870693, 0.0109288, 0.0166072",  \
          "0.0098726, 0.0104136, 0.0114389, 0.0139647, 0.0199353" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00936277, 0.00951788, 0.00976275, 0.010045, 0.0102425",  \
          "0.00927126, 0.00942339, 0.0096643, 0.00994734, 0.0101446",  \
          "0.00920911, 0.00934835, 0.00956968, 0.00985249, 0.0100619",  \
          "0.00922031, 0.00932549, 0.00951123, 0.00980064, 0.0100479",  \
          "0.00953158, 0.00959431, 0.00972966, 0.00999257, 0.0102666" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0068082, 0.00718309, 0.00785722, 0.0098735, 0.0154496",  \
          "0.00681821, 0.00720066, 0.00790849, 0.00994821, 0.0155306",  \
          "0.00733848, 0.00772968, 0.00849355, 0.0106035, 0.016213",  \
          "0.00904281, 0.00948449, 0.0103365, 0.0125793, 0.0182702",  \
          "0.012885, 0.0134572, 0.0145127, 0.0170642, 0.0230574" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00696384, 0.00734704, 0.00804224, 0.0100798, 0.0156646",  \
          "0.00696773, 0.00735144, 0.00805473, 0.0100995, 0.0156872",  \
          "0.00723789, 0.00763659, 0.0083846, 0.0104717, 0.016077",  \
          "0.0084318, 0.008877, 0.00972901, 0.0119477, 0.0176212",  \
          "0.0116061, 0.0121502, 0.0131697, 0.0156829, 0.0216405" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00157757;
      rise_capacitance : 0.00196386;
      fall_capacitance : 0.00119128;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.102214, -0.158268, -0.398599",  \
          "-0.17308, -0.228516, -0.467581",  \
          "-0.498859, -0.553519, -0.814458" \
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
          "0.128581, 0.18444, 0.445802",  \
          "0.190787, 0.24707, 0.501757",  \
          "0.520998, 0.573632, 0.838867" \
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
          "0.221354, 0.203418, 0.416015",  \
          "0.282975, 0.265625, 0.464066",  \
          "0.612954, 0.595316, 0.801753" \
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
          "-0.0820316, -0.126888, -0.375162",  \
          "-0.143392, -0.183594, -0.419531",  \
          "-0.446777, -0.480469, -0.754879" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00149441;
      rise_capacitance : 0.00185718;
      fall_capacitance : 0.00113164;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.0957035, -0.151791, -0.388509",  \
          "-0.159831, -0.214844, -0.447654",  \
          "-0.465494, -0.516404, -0.77441" \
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
          "0.121094, 0.176823, 0.434895",  \
          "0.178516, 0.234375, 0.484378",  \
          "0.483234, 0.534378, 0.79395" \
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
          "0.233073, 0.215039, 0.439939",  \
          "0.290788, 0.273438, 0.485939",  \
          "0.5957, 0.579689, 0.794924" \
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
          "-0.0934246, -0.1389, -0.403807",  \
          "-0.151172, -0.194336, -0.447461",  \
          "-0.430662, -0.467774, -0.748051" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00242352;
      rise_capacitance : 0.00247368;
      fall_capacitance : 0.00237337;
      min_pulse_width_high : 0.663564;
      min_pulse_width_low : 0.899833;
    }
  }
  cell (ibd_dor2_1) {
    area : 19.3536;
    cell_leakage_power : 508.559;
    leakage_power () {
      value : 456.445;
      when : "!A&!B&!CLK";
    }
    leakage_power () {
      value : 800.878;
      when : "!A&!B&CLK";
    }
    leakage_power () {
      value : 566.674;
      when : "!A&B&!CLK";
    }
    leakage_power () {
      value : 367.822;
      when : "!A&B&CLK";
    }
    leakage_power () {
      value : 566.674;
      when : "A&!B&!CLK";
    }
    leakage_power () {
      value : 367.822;
      when : "A&!B&CLK";
    }
    leakage_power () {
      value : 568.857;
      when : "A&B&!CLK";
    }
    leakage_power () {
      value : 373.301;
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
          "0.115392, 0.134482, 0.179905, 0.332747, 0.766855",  \
          "0.133076, 0.152162, 0.197693, 0.35063, 0.78476",  \
          "0.174738, 0.193886, 0.239676, 0.392938, 0.8272",  \
          "0.261851, 0.282614, 0.329956, 0.484061, 0.918668",  \
          "0.432517, 0.458353, 0.511516, 0.672232, 1.11204" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0389531, 0.0599362, 0.117381, 0.322686, 0.911758",  \
          "0.0389692, 0.0599514, 0.117386, 0.322685, 0.911758",  \
          "0.0392074, 0.0600874, 0.117418, 0.322686, 0.911758",  \
          "0.0447338, 0.0643099, 0.119524, 0.322828, 0.911758",  \
          "0.0576495, 0.0757903, 0.127392, 0.327044, 0.912755" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.195304, 0.225845, 0.296932, 0.528892, 1.18025",  \
          "0.212183, 0.242683, 0.313741, 0.545744, 1.19714",  \
          "0.257814, 0.288127, 0.35898, 0.591115, 1.24276",  \
          "0.367267, 0.397373, 0.468004, 0.700427, 1.35268",  \
          "0.570022, 0.603242, 0.675832, 0.908418, 1.56054" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0633386, 0.0942845, 0.179447, 0.486281, 1.36838",  \
          "0.063342, 0.0942953, 0.179452, 0.486281, 1.36838",  \
          "0.0633908, 0.0943732, 0.179498, 0.486285, 1.36838",  \
          "0.0650655, 0.0953877, 0.179872, 0.486332, 1.36839",  \
          "0.0828064, 0.109568, 0.187915, 0.488546, 1.36874" \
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
          "0.103065, 0.121869, 0.16703, 0.319749, 0.753834",  \
          "0.119787, 0.138698, 0.184102, 0.336991, 0.771125",  \
          "0.165542, 0.184581, 0.230311, 0.383573, 0.817861",  \
          "0.259787, 0.280576, 0.32805, 0.482357, 0.917042",  \
          "0.441356, 0.468146, 0.52211, 0.68412, 1.12513" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0389753, 0.0599748, 0.117402, 0.322686, 0.911758",  \
          "0.0390403, 0.0600115, 0.117408, 0.322686, 0.911758",  \
          "0.0395553, 0.0602969, 0.117476, 0.322687, 0.911757",  \
          "0.0458152, 0.0648548, 0.119911, 0.322907, 0.911757",  \
          "0.0595883, 0.0761098, 0.126603, 0.327058, 0.912891" \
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
          "0.10228, 0.120855, 0.165753, 0.318275, 0.752284",  \
          "0.119055, 0.137831, 0.18302, 0.335665, 0.769678",  \
          "0.164764, 0.183758, 0.229374, 0.382402, 0.81651",  \
          "0.258999, 0.279747, 0.327089, 0.481245, 0.915733",  \
          "0.440558, 0.46736, 0.521297, 0.683124, 1.12388" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0389976, 0.0600063, 0.117419, 0.322686, 0.911758",  \
          "0.0390627, 0.0600412, 0.117424, 0.322686, 0.911758",  \
          "0.0396307, 0.0603398, 0.117492, 0.322687, 0.911758",  \
          "0.0458287, 0.0647845, 0.119813, 0.322916, 0.911758",  \
          "0.0596646, 0.0761464, 0.126535, 0.326782, 0.912797" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0061381, 0.00648855, 0.00712078, 0.00901233, 0.0142789",  \
          "0.006085, 0.00643398, 0.00708079, 0.0089853, 0.0142562",  \
          "0.0062954, 0.00665217, 0.00733764, 0.00929021, 0.0145812",  \
          "0.00727956, 0.00768738, 0.00846767, 0.0105434, 0.0159029",  \
          "0.0100188, 0.0105281, 0.0114787, 0.0138317, 0.0194611" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0101811, 0.0103309, 0.0105505, 0.0107793, 0.0109292",  \
          "0.0100598, 0.0102059, 0.0104214, 0.0106526, 0.0108028",  \
          "0.009976, 0.010105, 0.0103013, 0.0105396, 0.0107058",  \
          "0.00998176, 0.0100776, 0.0102453, 0.0105004, 0.0107076",  \
          "0.0103521, 0.0104089, 0.0105321, 0.0107686, 0.0110055" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00650839, 0.00681906, 0.00741541, 0.00929142, 0.014556",  \
          "0.00652311, 0.00684743, 0.00747822, 0.00937875, 0.014651",  \
          "0.00706244, 0.00740569, 0.00809038, 0.0100525, 0.0153518",  \
          "0.00862719, 0.0090315, 0.00981026, 0.0119009, 0.0172772",  \
          "0.0121151, 0.0126557, 0.0136405, 0.016021, 0.0216787" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.006479, 0.00675729, 0.00731713, 0.00916743, 0.0144231",  \
          "0.00649862, 0.00680369, 0.007405, 0.00927366, 0.01453",  \
          "0.00703442, 0.00737059, 0.00803973, 0.00997103, 0.015246",  \
          "0.00860122, 0.00900191, 0.00977246, 0.0118408, 0.0171887",  \
          "0.0120887, 0.0126275, 0.013609, 0.0159785, 0.0216107" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00169355;
      rise_capacitance : 0.00211734;
      fall_capacitance : 0.00126975;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.0777999, -0.13877, -0.38509",  \
          "-0.148503, -0.206055, -0.448239",  \
          "-0.43522, -0.490427, -0.756841" \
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
          "0.094401, 0.155534, 0.424805",  \
          "0.161458, 0.220703, 0.480076",  \
          "0.457031, 0.511326, 0.78027" \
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
          "0.19694, 0.178841, 0.415038",  \
          "0.260937, 0.243164, 0.460349",  \
          "0.558268, 0.540036, 0.758785" \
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
          "-0.0664061, -0.120768, -0.376303",  \
          "-0.130078, -0.175781, -0.417968",  \
          "-0.394207, -0.433593, -0.711913" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00159354;
      rise_capacitance : 0.00193814;
      fall_capacitance : 0.00124894;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.079427, -0.140169, -0.387859",  \
          "-0.149479, -0.207031, -0.449218",  \
          "-0.436199, -0.491405, -0.757811" \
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
          "0.0960291, 0.156934, 0.427574",  \
          "0.162012, 0.22168, 0.481055",  \
          "0.45801, 0.512305, 0.78418" \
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
          "0.195963, 0.177441, 0.412269",  \
          "0.25996, 0.242187, 0.459376",  \
          "0.557289, 0.539064, 0.757815" \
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
          "-0.0654301, -0.119369, -0.373534",  \
          "-0.129102, -0.174805, -0.41543",  \
          "-0.393228, -0.432617, -0.708013" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00266532;
      rise_capacitance : 0.00270667;
      fall_capacitance : 0.00262397;
      min_pulse_width_high : 0.652332;
      min_pulse_width_low : 0.837504;
    }
  }
  cell (ibd_dff2_1) {
    area : 65.3184;
    cell_leakage_power : 2423.56;
    leakage_power () {
      value : 2187.41;
      when : "!CLK&!D0&D1&!Q0&Q1";
    }
    leakage_power () {
      value : 2666.88;
      when : "!CLK&D0&!D1&!Q0&Q1";
    }
    leakage_power () {
      value : 2339.35;
      when : "CLK&!D0&D1&!Q0&Q1";
    }
    leakage_power () {
      value : 2500.6;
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
          "0.299397, 0.308309, 0.330414, 0.425324, 0.917828",  \
          "0.316472, 0.325396, 0.347495, 0.442411, 0.934916",  \
          "0.363098, 0.37203, 0.394131, 0.489046, 0.981539",  \
          "0.470315, 0.479232, 0.501337, 0.596254, 1.08874",  \
          "0.645746, 0.654692, 0.676801, 0.771726, 1.26423" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.0377097, 0.0447098, 0.0668811, 0.192966, 0.894828",  \
          "0.037726, 0.044594, 0.066862, 0.192982, 0.894831",  \
          "0.0376688, 0.0447235, 0.0669048, 0.192983, 0.894848",  \
          "0.0376968, 0.0446363, 0.0668764, 0.192978, 0.894851",  \
          "0.0377981, 0.0448551, 0.0669582, 0.192959, 0.89484" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.200127, 0.208955, 0.230792, 0.31956, 0.769526",  \
          "0.21773, 0.226551, 0.248402, 0.337177, 0.787134",  \
          "0.261437, 0.270268, 0.292112, 0.3809, 0.830861",  \
          "0.34525, 0.354124, 0.376041, 0.464954, 0.914999",  \
          "0.482255, 0.491419, 0.513784, 0.603285, 1.0533" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.0357271, 0.0423638, 0.0625287, 0.170081, 0.774896",  \
          "0.0358101, 0.0424646, 0.0625902, 0.170093, 0.774895",  \
          "0.0359059, 0.0425316, 0.0626553, 0.170119, 0.774909",  \
          "0.0363884, 0.0430266, 0.0630635, 0.170191, 0.774923",  \
          "0.0387653, 0.0452052, 0.0647012, 0.170733, 0.77481" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.00949985, 0.00952717, 0.00958746, 0.00963512, 0.00841315",  \
          "0.00953655, 0.00957409, 0.00963345, 0.00970976, 0.0085177",  \
          "0.00967828, 0.00970394, 0.00976577, 0.0098637, 0.00877128",  \
          "0.00991095, 0.00993743, 0.00999391, 0.0101021, 0.00926888",  \
          "0.0103362, 0.0103608, 0.0104151, 0.0105267, 0.010235" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.00715657, 0.00722542, 0.0072667, 0.00734201, 0.00742981",  \
          "0.00703624, 0.00707065, 0.00714388, 0.00725081, 0.0073061",  \
          "0.00688097, 0.00691425, 0.00699243, 0.0070935, 0.00714701",  \
          "0.00686201, 0.00689134, 0.00695462, 0.00706164, 0.00713215",  \
          "0.00715888, 0.00718133, 0.00723483, 0.00734625, 0.00743256" \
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
          "0.299441, 0.308354, 0.330458, 0.425369, 0.917873",  \
          "0.31652, 0.325444, 0.347544, 0.442459, 0.934964",  \
          "0.363149, 0.372082, 0.394183, 0.489098, 0.981592",  \
          "0.470352, 0.479269, 0.501374, 0.596291, 1.08878",  \
          "0.645773, 0.654719, 0.676828, 0.771753, 1.26426" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.0377107, 0.0447134, 0.0668808, 0.192966, 0.894828",  \
          "0.0377247, 0.0445934, 0.0668644, 0.192982, 0.894831",  \
          "0.0376747, 0.0447214, 0.0669047, 0.192984, 0.894848",  \
          "0.0376944, 0.0446411, 0.0668773, 0.192978, 0.894851",  \
          "0.0377965, 0.0448549, 0.0669587, 0.192958, 0.89484" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.200351, 0.209186, 0.231023, 0.319796, 0.769763",  \
          "0.217917, 0.226744, 0.248597, 0.337374, 0.787331",  \
          "0.261563, 0.270398, 0.292243, 0.381034, 0.830995",  \
          "0.345318, 0.354192, 0.37611, 0.465023, 0.915069",  \
          "0.482282, 0.491446, 0.513811, 0.603312, 1.05333" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.0357385, 0.0423931, 0.0625411, 0.170086, 0.774897",  \
          "0.0358275, 0.0424679, 0.0625916, 0.170098, 0.774896",  \
          "0.0359156, 0.0425327, 0.062664, 0.170121, 0.774909",  \
          "0.0363955, 0.043027, 0.0630658, 0.170193, 0.774923",  \
          "0.0387677, 0.0452047, 0.0647026, 0.170733, 0.77481" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.00949985, 0.00952717, 0.00958746, 0.00963512, 0.00841315",  \
          "0.00953655, 0.00957409, 0.00963345, 0.00970976, 0.0085177",  \
          "0.00967828, 0.00970394, 0.00976577, 0.0098637, 0.00877128",  \
          "0.00991095, 0.00993743, 0.00999391, 0.0101021, 0.00926888",  \
          "0.0103362, 0.0103608, 0.0104151, 0.0105267, 0.010235" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.002, 0.005, 0.02, 0.1");
          values ( \
          "0.00715657, 0.00722542, 0.0072667, 0.00734201, 0.00742981",  \
          "0.00703624, 0.00707065, 0.00714388, 0.00725081, 0.0073061",  \
          "0.00688097, 0.00691425, 0.00699243, 0.0070935, 0.00714701",  \
          "0.00686201, 0.00689134, 0.00695462, 0.00706164, 0.00713215",  \
          "0.00715888, 0.00718133, 0.00723483, 0.00734625, 0.00743256" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.0133931;
      rise_capacitance : 0.0134793;
      fall_capacitance : 0.0133069;
      clock : true;
      min_pulse_width_high : 0.6188;
      min_pulse_width_low : 0.566072;
      internal_power () {
        rise_power (pin_energy_5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          values ("0.000397677, -4.23208e-05, -0.000427678, -0.000541703, -0.000103493");
        }
        fall_power (pin_energy_5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          values ("0.0165608, 0.0161284, 0.0158096, 0.0157548, 0.0161631");
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00188578;
      rise_capacitance : 0.00189368;
      fall_capacitance : 0.00187789;
      internal_power () {
        rise_power (pin_energy_5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          values ("0.00677267, 0.00659575, 0.00639525, 0.00629634, 0.00639159");
        }
        fall_power (pin_energy_5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          values ("0.00686087, 0.0068452, 0.00681118, 0.00678293, 0.00689788");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "0.127605, 0.0735681, -0.053385",  \
          "0.183594, 0.132813, 0.001563",  \
          "0.447917, 0.382813, 0.203123" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "0.239584, 0.267839, 0.535157",  \
          "0.289844, 0.320313, 0.582811",  \
          "0.527995, 0.545311, 0.753904" \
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
          "-0.003906, 0.0407554, 0.138672",  \
          "-0.0591143, -0.0117188, 0.088281",  \
          "-0.176432, -0.149219, -0.0351575" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.123698, -0.179688, -0.438154",  \
          "-0.17461, -0.230469, -0.48047",  \
          "-0.359378, -0.39922, -0.617189" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.0018904;
      rise_capacitance : 0.00190288;
      fall_capacitance : 0.00187793;
      internal_power () {
        rise_power (pin_energy_5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          values ("0.00560888, 0.00557371, 0.00552953, 0.00548715, 0.00558989");
        }
        fall_power (pin_energy_5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          values ("0.00686309, 0.00684703, 0.00681099, 0.00678273, 0.00689871");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "0.127605, 0.0735681, -0.053385",  \
          "0.183594, 0.132813, 0.001563",  \
          "0.447917, 0.382813, 0.203123" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "0.239584, 0.267839, 0.535157",  \
          "0.289844, 0.320313, 0.582811",  \
          "0.527995, 0.545311, 0.753904" \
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
          "-0.003906, 0.0407554, 0.138672",  \
          "-0.0591143, -0.0117188, 0.088281",  \
          "-0.176432, -0.149219, -0.0351575" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.123698, -0.179688, -0.438154",  \
          "-0.17461, -0.230469, -0.48047",  \
          "-0.359378, -0.39922, -0.617189" \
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
