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
    index_2 ("0.001, 0.004, 0.012");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.16, 0.4, 1");
    index_2 ("0.001, 0.004, 0.012");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.16, 1");
    index_2 ("0.02, 0.16, 1");
  }
  cell (ibd_dcase_1) {
    area : 19.35;
    cell_leakage_power : 61.125;
    leakage_power () {
      value : 103;
      when : "!A&!B&!CLK";
    }
    leakage_power () {
      value : 39;
      when : "!A&!B&CLK";
    }
    leakage_power () {
      value : 34;
      when : "!A&B&!CLK";
    }
    leakage_power () {
      value : 67;
      when : "!A&B&CLK";
    }
    leakage_power () {
      value : 31;
      when : "A&!B&!CLK";
    }
    leakage_power () {
      value : 64;
      when : "A&!B&CLK";
    }
    leakage_power () {
      value : 59;
      when : "A&B&!CLK";
    }
    leakage_power () {
      value : 92;
      when : "A&B&CLK";
    }
    pin (Y) {
      direction : "output";
      function : "(A | B) & CLK";
      max_capacitance : 0.012;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012");
          values ( \
          "0.039, 0.071, 0.103",  \
          "0.068, 0.1, 0.106",  \
          "0.097, 0.106, 0.064",  \
          "0.103, 0.061, 0.093",  \
          "0.058, 0.09, 0.099" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012");
          values ( \
          "0.078, 0.142, 0.206",  \
          "0.136, 0.2, 0.212",  \
          "0.194, 0.212, 0.128",  \
          "0.206, 0.122, 0.186",  \
          "0.116, 0.18, 0.198" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012");
          values ( \
          "0.072, 0.104, 0.039",  \
          "0.101, 0.036, 0.068",  \
          "0.104, 0.065, 0.097",  \
          "0.062, 0.094, 0.103",  \
          "0.091, 0.1, 0.058" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012");
          values ( \
          "0.117, 0.213, 0.309",  \
          "0.204, 0.3, 0.105",  \
          "0.213, 0.096, 0.192",  \
          "0.087, 0.183, 0.21",  \
          "0.174, 0.201, 0.075" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012");
          values ( \
          "0.029, 0.056, 0.083",  \
          "0.053, 0.08, 0.01",  \
          "0.077, 0.104, 0.034",  \
          "0.101, 0.031, 0.058",  \
          "0.028, 0.055, 0.082" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012");
          values ( \
          "0.058, 0.112, 0.166",  \
          "0.106, 0.16, 0.02",  \
          "0.154, 0.208, 0.068",  \
          "0.202, 0.062, 0.116",  \
          "0.056, 0.11, 0.164" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012");
          values ( \
          "0.025, 0.052, 0.079",  \
          "0.049, 0.076, 0.103",  \
          "0.073, 0.1, 0.03",  \
          "0.097, 0.027, 0.054",  \
          "0.024, 0.051, 0.078" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012");
          values ( \
          "0.05, 0.104, 0.158",  \
          "0.098, 0.152, 0.206",  \
          "0.146, 0.2, 0.06",  \
          "0.194, 0.054, 0.108",  \
          "0.048, 0.102, 0.156" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012");
          values ( \
          "0.04536, 0.07944, 0.10632",  \
          "0.08016, 0.11424, 0.10992",  \
          "0.11496, 0.12144, 0.0595199",  \
          "0.12216, 0.0674399, 0.0943199",  \
          "0.0681598, 0.10224, 0.10152" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012");
          values ( \
          "0.0864, 0.1248, 0.0467999",  \
          "0.1212, 0.0431999, 0.0815999",  \
          "0.1248, 0.0779999, 0.1164",  \
          "0.0743999, 0.1128, 0.1236",  \
          "0.1092, 0.12, 0.0695998" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012");
          values ( \
          "0.03336, 0.06144, 0.08232",  \
          "0.06216, 0.09024, -0.00528005",  \
          "0.09096, 0.11904, 0.0235199",  \
          "0.11976, 0.0314399, 0.0523199",  \
          "0.0321599, 0.0602399, 0.0811199" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012");
          values ( \
          "0.02856, 0.05664, 0.07752",  \
          "0.05736, 0.08544, 0.10632",  \
          "0.08616, 0.11424, 0.0187199",  \
          "0.11496, 0.0266399, 0.0475199",  \
          "0.0273599, 0.0554399, 0.0763199" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.000358333;
      rise_capacitance : 8.33333e-05;
      fall_capacitance : 0.000633333;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "0.036, 0.073, 0.013",  \
          "0.07, 0.01, 0.047",  \
          "0.104, 0.044, 0.081" \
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
          "0.025, 0.061, 0.097",  \
          "0.058, 0.094, 0.033",  \
          "0.091, 0.03, 0.066" \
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
          "0.089, 0.029, 0.066",  \
          "0.026, 0.063, 0.1",  \
          "0.06, 0.097, 0.037" \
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
          "0.058, 0.094, 0.033",  \
          "0.091, 0.03, 0.066",  \
          "0.027, 0.063, 0.099" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.0007125;
      rise_capacitance : 0.000858333;
      fall_capacitance : 0.000566667;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.16, 1");
          index_2 ("0.02, 0.16, 1");
          values ( \
          "0.063, 0.1, 0.04",  \
          "0.097, 0.037, 0.074",  \
          "0.034, 0.071, 0.011" \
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
          "0.051, 0.087, 0.026",  \
          "0.084, 0.023, 0.059",  \
          "0.02, 0.056, 0.092" \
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
          "0.019, 0.056, 0.093",  \
          "0.053, 0.09, 0.03",  \
          "0.087, 0.027, 0.064" \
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
          "0.084, 0.023, 0.059",  \
          "0.02, 0.056, 0.092",  \
          "0.053, 0.089, 0.028" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00100833;
      rise_capacitance : 0.000883333;
      fall_capacitance : 0.00113333;
      min_pulse_width_high : 0.097;
      min_pulse_width_low : 0.089;
    }
  }
}
