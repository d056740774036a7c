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
    area : 16.9344;
    cell_leakage_power : 476.669;
    leakage_power () {
      value : 429.242;
      when : "!A&!B&!CLK";
    }
    leakage_power () {
      value : 451.336;
      when : "!A&!B&CLK";
    }
    leakage_power () {
      value : 448.426;
      when : "!A&B&!CLK";
    }
    leakage_power () {
      value : 591.386;
      when : "!A&B&CLK";
    }
    leakage_power () {
      value : 447.215;
      when : "A&!B&!CLK";
    }
    leakage_power () {
      value : 567.998;
      when : "A&!B&CLK";
    }
    leakage_power () {
      value : 561.24;
      when : "A&B&!CLK";
    }
    leakage_power () {
      value : 316.51;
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
          "0.126058, 0.147321, 0.195607, 0.355199, 0.807076",  \
          "0.142502, 0.163776, 0.212126, 0.371751, 0.823627",  \
          "0.179533, 0.201006, 0.249634, 0.409434, 0.861353",  \
          "0.25792, 0.281663, 0.332626, 0.493681, 0.946036",  \
          "0.419494, 0.449062, 0.507403, 0.677225, 1.13611" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0367291, 0.0579086, 0.115149, 0.32138, 0.915459",  \
          "0.0367362, 0.0579148, 0.11515, 0.32138, 0.915459",  \
          "0.0369222, 0.0580279, 0.115181, 0.321381, 0.915459",  \
          "0.041596, 0.0618908, 0.117335, 0.321537, 0.915459",  \
          "0.0518028, 0.071586, 0.124755, 0.325891, 0.916339" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.190721, 0.225482, 0.306422, 0.573553, 1.32606",  \
          "0.207911, 0.24265, 0.323582, 0.590749, 1.34329",  \
          "0.254021, 0.288631, 0.369405, 0.636667, 1.38939",  \
          "0.365371, 0.399748, 0.480298, 0.747759, 1.50096",  \
          "0.57562, 0.613226, 0.695195, 0.96235, 1.71556" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0613435, 0.0970602, 0.195926, 0.551901, 1.57429",  \
          "0.0613457, 0.0970645, 0.195929, 0.551901, 1.57429",  \
          "0.0613681, 0.0971125, 0.195957, 0.551904, 1.57429",  \
          "0.0625374, 0.0977457, 0.196164, 0.551931, 1.5743",  \
          "0.0789737, 0.110072, 0.20229, 0.553466, 1.57468" \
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
          "0.109658, 0.130874, 0.179089, 0.33865, 0.790478",  \
          "0.125048, 0.146407, 0.194914, 0.354621, 0.806481",  \
          "0.170361, 0.191959, 0.24095, 0.401055, 0.85304",  \
          "0.269421, 0.293398, 0.345089, 0.506736, 0.959314",  \
          "0.468624, 0.499796, 0.559545, 0.731652, 1.19196" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0367268, 0.057906, 0.115151, 0.32138, 0.915459",  \
          "0.0367809, 0.0579471, 0.115158, 0.32138, 0.915459",  \
          "0.0371976, 0.058209, 0.115233, 0.321382, 0.915459",  \
          "0.042584, 0.0623454, 0.117678, 0.321531, 0.915459",  \
          "0.0538371, 0.0713639, 0.123266, 0.325812, 0.916247" \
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
          "0.120693, 0.141958, 0.190332, 0.350031, 0.801911",  \
          "0.136824, 0.158121, 0.206562, 0.366301, 0.818196",  \
          "0.177454, 0.199015, 0.247807, 0.407764, 0.859734",  \
          "0.26787, 0.291766, 0.34308, 0.504364, 0.956816",  \
          "0.455388, 0.48546, 0.54396, 0.714112, 1.17309" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0367393, 0.0579158, 0.11515, 0.321379, 0.915459",  \
          "0.036753, 0.0579248, 0.115153, 0.32138, 0.915459",  \
          "0.0370351, 0.0580968, 0.115199, 0.321381, 0.915459",  \
          "0.0422009, 0.0622129, 0.117458, 0.321518, 0.915459",  \
          "0.0528081, 0.0716213, 0.124033, 0.325666, 0.916226" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00496568, 0.00533726, 0.00600884, 0.00802699, 0.0136051",  \
          "0.00494084, 0.00531252, 0.00599088, 0.00801292, 0.013591",  \
          "0.00510432, 0.00549136, 0.0062, 0.00824569, 0.0138318",  \
          "0.00591727, 0.00637154, 0.0071917, 0.00934949, 0.0149894",  \
          "0.00844845, 0.00901235, 0.0100344, 0.0125111, 0.0184331" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0081807, 0.00829626, 0.00846626, 0.00865199, 0.00878662",  \
          "0.00809309, 0.00820666, 0.00837416, 0.00856151, 0.00869585",  \
          "0.00803274, 0.00813515, 0.0082892, 0.00848003, 0.00862412",  \
          "0.00805972, 0.00813584, 0.00826703, 0.00846657, 0.00863632",  \
          "0.00838823, 0.00842963, 0.0085238, 0.00870772, 0.00889654" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00528342, 0.0056509, 0.00631479, 0.00832904, 0.013901",  \
          "0.00531092, 0.00568773, 0.00638182, 0.00841379, 0.0139906",  \
          "0.00588942, 0.00627969, 0.00702478, 0.00910977, 0.0147076",  \
          "0.00756775, 0.00802673, 0.00887583, 0.0110964, 0.0167702",  \
          "0.0112962, 0.0119145, 0.0129961, 0.015545, 0.0215304" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00543513, 0.00580606, 0.00648706, 0.00851817, 0.0140976",  \
          "0.00544604, 0.00581888, 0.00650679, 0.00854265, 0.0141245",  \
          "0.00575867, 0.00615118, 0.00687737, 0.00894326, 0.014537",  \
          "0.00695002, 0.00740704, 0.00824826, 0.0104406, 0.0160985",  \
          "0.0100521, 0.010633, 0.01167, 0.0141698, 0.0201114" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00158664;
      rise_capacitance : 0.00199523;
      fall_capacitance : 0.00117806;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.0917971, -0.146973, -0.381508",  \
          "-0.163053, -0.216797, -0.451174",  \
          "-0.479978, -0.532424, -0.793948" \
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
          "0.117839, 0.172591, 0.431314",  \
          "0.179785, 0.234375, 0.484378",  \
          "0.499348, 0.551566, 0.817388" \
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
          "0.207031, 0.186947, 0.400392",  \
          "0.269043, 0.25, 0.448437",  \
          "0.593752, 0.571875, 0.783203" \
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
          "-0.0768235, -0.122982, -0.367673",  \
          "-0.13864, -0.179688, -0.412501",  \
          "-0.435707, -0.471875, -0.74512" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00146086;
      rise_capacitance : 0.00185194;
      fall_capacitance : 0.00106979;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "-0.0859376, -0.140918, -0.371418",  \
          "-0.150228, -0.203125, -0.429691",  \
          "-0.448404, -0.496878, -0.753901" \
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
          "0.110677, 0.165104, 0.419594",  \
          "0.168489, 0.222656, 0.467971",  \
          "0.466144, 0.514846, 0.776371" \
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
          "0.217774, 0.198014, 0.425129",  \
          "0.275879, 0.256836, 0.472464",  \
          "0.577309, 0.556839, 0.778324" \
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
          "-0.0875655, -0.134994, -0.396324",  \
          "-0.145996, -0.19043, -0.44043",  \
          "-0.421389, -0.457617, -0.741211" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00242566;
      rise_capacitance : 0.00247066;
      fall_capacitance : 0.00238066;
      min_pulse_width_high : 0.636339;
      min_pulse_width_low : 0.85643;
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
