/* The row cells with made-up delays. Every entry of every table is different at
   three decimals, so that the specify entry can be traced to its position. */

library (verilog_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.001, 0.0234, 0.0648, 0.18");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.16, 1");
    index_2 ("0.02, 0.16, 1");
  }
  cell (ibd_inv_4) {
    area : 9.6768;
    pin (A) {
      direction : input;
      capacitance : 0.0091;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          values ( \
            "0.1004, 0.1024, 0.1044, 0.1064", \
            "0.1104, 0.1124, 0.1144, 0.1164", \
            "0.1204, 0.1224, 0.1244, 0.1264" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "0.2004, 0.2024, 0.2044, 0.2064", \
            "0.2104, 0.2124, 0.2144, 0.2164", \
            "0.2204, 0.2224, 0.2244, 0.2264" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.3006, 0.3026, 0.3046, 0.3066", \
            "0.3106, 0.3126, 0.3146, 0.3166", \
            "0.3206, 0.3226, 0.3246, 0.3266" \
          );
        }
        fall_transition (delay_3x4) {
          values ( \
            "0.4006, 0.4026, 0.4046, 0.4066", \
            "0.4106, 0.4126, 0.4146, 0.4166", \
            "0.4206, 0.4226, 0.4246, 0.4266" \
          );
        }
      }
    }
  }
  cell (ibd_dand2_1) {
    area : 16.9344;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          values ( \
            "0.6004, 0.6024, 0.6044, 0.6064", \
            "0.6104, 0.6124, 0.6144, 0.6164", \
            "0.6204, 0.6224, 0.6244, 0.6264" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "0.7004, 0.7024, 0.7044, 0.7064", \
            "0.7104, 0.7124, 0.7144, 0.7164", \
            "0.7204, 0.7224, 0.7244, 0.7264" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.8004, 0.8024, 0.8044, 0.8064", \
            "0.8104, 0.8124, 0.8144, 0.8164", \
            "0.8204, 0.8224, 0.8244, 0.8264" \
          );
        }
        fall_transition (delay_3x4) {
          values ( \
            "0.9004, 0.9024, 0.9044, 0.9064", \
            "0.9104, 0.9124, 0.9144, 0.9164", \
            "0.9204, 0.9224, 0.9244, 0.9264" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_3x4) {
          values ( \
            "1.0004, 1.0024, 1.0044, 1.0064", \
            "1.0104, 1.0124, 1.0144, 1.0164", \
            "1.0204, 1.0224, 1.0244, 1.0264" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "1.1004, 1.1024, 1.1044, 1.1064", \
            "1.1104, 1.1124, 1.1144, 1.1164", \
            "1.1204, 1.1224, 1.1244, 1.1264" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_3x4) {
          values ( \
            "1.2004, 1.2024, 1.2044, 1.2064", \
            "1.2104, 1.2124, 1.2144, 1.2164", \
            "1.2204, 1.2224, 1.2244, 1.2264" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "1.3004, 1.3024, 1.3044, 1.3064", \
            "1.3104, 1.3124, 1.3144, 1.3164", \
            "1.3204, 1.3224, 1.3244, 1.3264" \
          );
        }
      }
    }
  }
  cell (ibd_dor2_1) {
    area : 16.9344;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          values ( \
            "2.2004, 2.2024, 2.2044, 2.2064", \
            "2.2104, 2.2124, 2.2144, 2.2164", \
            "2.2204, 2.2224, 2.2244, 2.2264" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "2.3004, 2.3024, 2.3044, 2.3064", \
            "2.3104, 2.3124, 2.3144, 2.3164", \
            "2.3204, 2.3224, 2.3244, 2.3264" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "2.4004, 2.4024, 2.4044, 2.4064", \
            "2.4104, 2.4124, 2.4144, 2.4164", \
            "2.4204, 2.4224, 2.4244, 2.4264" \
          );
        }
        fall_transition (delay_3x4) {
          values ( \
            "2.5004, 2.5024, 2.5044, 2.5064", \
            "2.5104, 2.5124, 2.5144, 2.5164", \
            "2.5204, 2.5224, 2.5244, 2.5264" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_3x4) {
          values ( \
            "2.6004, 2.6024, 2.6044, 2.6064", \
            "2.6104, 2.6124, 2.6144, 2.6164", \
            "2.6204, 2.6224, 2.6244, 2.6264" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "2.7004, 2.7024, 2.7044, 2.7064", \
            "2.7104, 2.7124, 2.7144, 2.7164", \
            "2.7204, 2.7224, 2.7244, 2.7264" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_3x4) {
          values ( \
            "2.8004, 2.8024, 2.8044, 2.8064", \
            "2.8104, 2.8124, 2.8144, 2.8164", \
            "2.8204, 2.8224, 2.8244, 2.8264" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "2.9004, 2.9024, 2.9044, 2.9064", \
            "2.9104, 2.9124, 2.9144, 2.9164", \
            "2.9204, 2.9224, 2.9244, 2.9264" \
          );
        }
      }
    }
  }
  cell (ibd_dff2_1) {
    area : 65.3184;
    ff (IQ0, IQN0) {
      clocked_on : "CLK";
      next_state : "D0";
    }
    ff (IQ1, IQN1) {
      clocked_on : "CLK";
      next_state : "D1";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      min_pulse_width_high : 0.1534;
      min_pulse_width_low : 0.1699;
    }
    pin (D0) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0952, 0.0972, 0.0992", \
            "0.1052, 0.1072, 0.1092", \
            "0.1152, 0.1172, 0.1192" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.2052, 0.2072, 0.2092", \
            "0.2152, 0.2172, 0.2192", \
            "0.2252, 0.2272, 0.2292" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.0556, -0.0536, -0.0516", \
            "-0.0456, -0.0436, -0.0416", \
            "-0.0356, -0.0336, -0.0316" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.1856, -0.1836, -0.1816", \
            "-0.1756, -0.1736, -0.1716", \
            "-0.1656, -0.1636, -0.1616" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.1152, 0.1172, 0.1192", \
            "0.1252, 0.1272, 0.1292", \
            "0.1352, 0.1372, 0.1392" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.2252, 0.2272, 0.2292", \
            "0.2352, 0.2372, 0.2392", \
            "0.2452, 0.2472, 0.2492" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.0656, -0.0636, -0.0616", \
            "-0.0556, -0.0536, -0.0516", \
            "-0.0456, -0.0436, -0.0416" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.1956, -0.1936, -0.1916", \
            "-0.1856, -0.1836, -0.1816", \
            "-0.1756, -0.1736, -0.1716" \
          );
        }
      }
    }
    pin (Q0) {
      direction : output;
      function : "IQ0";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          values ( \
            "1.4004, 1.4024, 1.4044, 1.4064", \
            "1.4104, 1.4124, 1.4144, 1.4164", \
            "1.4204, 1.4224, 1.4244, 1.4264" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "1.5004, 1.5024, 1.5044, 1.5064", \
            "1.5104, 1.5124, 1.5144, 1.5164", \
            "1.5204, 1.5224, 1.5244, 1.5264" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "1.6004, 1.6024, 1.6044, 1.6064", \
            "1.6104, 1.6124, 1.6144, 1.6164", \
            "1.6204, 1.6224, 1.6244, 1.6264" \
          );
        }
        fall_transition (delay_3x4) {
          values ( \
            "1.7004, 1.7024, 1.7044, 1.7064", \
            "1.7104, 1.7124, 1.7144, 1.7164", \
            "1.7204, 1.7224, 1.7244, 1.7264" \
          );
        }
      }
    }
    pin (Q1) {
      direction : output;
      function : "IQ1";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          values ( \
            "1.8004, 1.8024, 1.8044, 1.8064", \
            "1.8104, 1.8124, 1.8144, 1.8164", \
            "1.8204, 1.8224, 1.8244, 1.8264" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "1.9004, 1.9024, 1.9044, 1.9064", \
            "1.9104, 1.9124, 1.9144, 1.9164", \
            "1.9204, 1.9224, 1.9244, 1.9264" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "2.0004, 2.0024, 2.0044, 2.0064", \
            "2.0104, 2.0124, 2.0144, 2.0164", \
            "2.0204, 2.0224, 2.0244, 2.0264" \
          );
        }
        fall_transition (delay_3x4) {
          values ( \
            "2.1004, 2.1024, 2.1044, 2.1064", \
            "2.1104, 2.1124, 2.1144, 2.1164", \
            "2.1204, 2.1224, 2.1244, 2.1264" \
          );
        }
      }
    }
  }
  cell (ibd_tap_1) {
    area : 4.8384;
  }
  cell (ibd_fill_1) {
    area : 2.4192;
  }
}
