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
  cell (ibd_dxor2_1) {
    area : 24.192;
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.2100, -0.2080, -0.2060", \
            "-0.2000, -0.1980, -0.1960", \
            "-0.1900, -0.1880, -0.1860" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.2200, 0.2220, 0.2240", \
            "0.2300, 0.2320, 0.2340", \
            "0.2400, 0.2420, 0.2440" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.2500, 0.2520, 0.2540", \
            "0.2600, 0.2620, 0.2640", \
            "0.2700, 0.2720, 0.2740" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.1300, 0.1320, 0.1340", \
            "0.1400, 0.1420, 0.1440", \
            "0.1500, 0.1520, 0.1540" \
          );
        }
      }
    }
    pin (A_N) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.1100, -0.1080, -0.1060", \
            "-0.1000, -0.0980, -0.0960", \
            "-0.0900, -0.0880, -0.0860" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.3200, 0.3220, 0.3240", \
            "0.3300, 0.3320, 0.3340", \
            "0.3400, 0.3420, 0.3440" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.3500, 0.3520, 0.3540", \
            "0.3600, 0.3620, 0.3640", \
            "0.3700, 0.3720, 0.3740" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.2300, 0.2320, 0.2340", \
            "0.2400, 0.2420, 0.2440", \
            "0.2500, 0.2520, 0.2540" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.0100, -0.0080, -0.0060", \
            "0.0000, 0.0020, 0.0040", \
            "0.0100, 0.0120, 0.0140" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.4200, 0.4220, 0.4240", \
            "0.4300, 0.4320, 0.4340", \
            "0.4400, 0.4420, 0.4440" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.4500, 0.4520, 0.4540", \
            "0.4600, 0.4620, 0.4640", \
            "0.4700, 0.4720, 0.4740" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.3300, 0.3320, 0.3340", \
            "0.3400, 0.3420, 0.3440", \
            "0.3500, 0.3520, 0.3540" \
          );
        }
      }
    }
    pin (B_N) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0900, 0.0920, 0.0940", \
            "0.1000, 0.1020, 0.1040", \
            "0.1100, 0.1120, 0.1140" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_3x3) {
          values ( \
            "0.5200, 0.5220, 0.5240", \
            "0.5300, 0.5320, 0.5340", \
            "0.5400, 0.5420, 0.5440" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.5500, 0.5520, 0.5540", \
            "0.5600, 0.5620, 0.5640", \
            "0.5700, 0.5720, 0.5740" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.4300, 0.4320, 0.4340", \
            "0.4400, 0.4420, 0.4440", \
            "0.4500, 0.4520, 0.4540" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      min_pulse_width_high : 0.3123;
      min_pulse_width_low : 0.4567;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          values ( \
            "3.0004, 3.0024, 3.0044, 3.0064", \
            "3.0104, 3.0124, 3.0144, 3.0164", \
            "3.0204, 3.0224, 3.0244, 3.0264" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "3.1004, 3.1024, 3.1044, 3.1064", \
            "3.1104, 3.1124, 3.1144, 3.1164", \
            "3.1204, 3.1224, 3.1244, 3.1264" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "3.2004, 3.2024, 3.2044, 3.2064", \
            "3.2104, 3.2124, 3.2144, 3.2164", \
            "3.2204, 3.2224, 3.2244, 3.2264" \
          );
        }
        fall_transition (delay_3x4) {
          values ( \
            "3.3004, 3.3024, 3.3044, 3.3064", \
            "3.3104, 3.3124, 3.3144, 3.3164", \
            "3.3204, 3.3224, 3.3244, 3.3264" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_3x4) {
          values ( \
            "3.4004, 3.4024, 3.4044, 3.4064", \
            "3.4104, 3.4124, 3.4144, 3.4164", \
            "3.4204, 3.4224, 3.4244, 3.4264" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "3.5004, 3.5024, 3.5044, 3.5064", \
            "3.5104, 3.5124, 3.5144, 3.5164", \
            "3.5204, 3.5224, 3.5244, 3.5264" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_3x4) {
          values ( \
            "3.6004, 3.6024, 3.6044, 3.6064", \
            "3.6104, 3.6124, 3.6144, 3.6164", \
            "3.6204, 3.6224, 3.6244, 3.6264" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "3.7004, 3.7024, 3.7044, 3.7064", \
            "3.7104, 3.7124, 3.7144, 3.7164", \
            "3.7204, 3.7224, 3.7244, 3.7264" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_3x4) {
          values ( \
            "3.8004, 3.8024, 3.8044, 3.8064", \
            "3.8104, 3.8124, 3.8144, 3.8164", \
            "3.8204, 3.8224, 3.8244, 3.8264" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "3.9004, 3.9024, 3.9044, 3.9064", \
            "3.9104, 3.9124, 3.9144, 3.9164", \
            "3.9204, 3.9224, 3.9244, 3.9264" \
          );
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_3x4) {
          values ( \
            "4.0004, 4.0024, 4.0044, 4.0064", \
            "4.0104, 4.0124, 4.0144, 4.0164", \
            "4.0204, 4.0224, 4.0244, 4.0264" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "4.1004, 4.1024, 4.1044, 4.1064", \
            "4.1104, 4.1124, 4.1144, 4.1164", \
            "4.1204, 4.1224, 4.1244, 4.1264" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          values ( \
            "4.2004, 4.2024, 4.2044, 4.2064", \
            "4.2104, 4.2124, 4.2144, 4.2164", \
            "4.2204, 4.2224, 4.2244, 4.2264" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "4.3004, 4.3024, 4.3044, 4.3064", \
            "4.3104, 4.3124, 4.3144, 4.3164", \
            "4.3204, 4.3224, 4.3244, 4.3264" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "4.4004, 4.4024, 4.4044, 4.4064", \
            "4.4104, 4.4124, 4.4144, 4.4164", \
            "4.4204, 4.4224, 4.4244, 4.4264" \
          );
        }
        fall_transition (delay_3x4) {
          values ( \
            "4.5004, 4.5024, 4.5044, 4.5064", \
            "4.5104, 4.5124, 4.5144, 4.5164", \
            "4.5204, 4.5224, 4.5244, 4.5264" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_3x4) {
          values ( \
            "4.6004, 4.6024, 4.6044, 4.6064", \
            "4.6104, 4.6124, 4.6144, 4.6164", \
            "4.6204, 4.6224, 4.6244, 4.6264" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "4.7004, 4.7024, 4.7044, 4.7064", \
            "4.7104, 4.7124, 4.7144, 4.7164", \
            "4.7204, 4.7224, 4.7244, 4.7264" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_3x4) {
          values ( \
            "4.8004, 4.8024, 4.8044, 4.8064", \
            "4.8104, 4.8124, 4.8144, 4.8164", \
            "4.8204, 4.8224, 4.8244, 4.8264" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "4.9004, 4.9024, 4.9044, 4.9064", \
            "4.9104, 4.9124, 4.9144, 4.9164", \
            "4.9204, 4.9224, 4.9244, 4.9264" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_3x4) {
          values ( \
            "5.0004, 5.0024, 5.0044, 5.0064", \
            "5.0104, 5.0124, 5.0144, 5.0164", \
            "5.0204, 5.0224, 5.0244, 5.0264" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "5.1004, 5.1024, 5.1044, 5.1064", \
            "5.1104, 5.1124, 5.1144, 5.1164", \
            "5.1204, 5.1224, 5.1244, 5.1264" \
          );
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_3x4) {
          values ( \
            "5.2004, 5.2024, 5.2044, 5.2064", \
            "5.2104, 5.2124, 5.2144, 5.2164", \
            "5.2204, 5.2224, 5.2244, 5.2264" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "5.3004, 5.3024, 5.3044, 5.3064", \
            "5.3104, 5.3124, 5.3144, 5.3164", \
            "5.3204, 5.3224, 5.3244, 5.3264" \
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
  cell (ibd_plat_1) {
    area : 21.7728;
    latch (IQ, IQN) {
      data_in : "D";
      enable : "P";
    }
    pin (P) {
      direction : input;
      clock : true;
      min_pulse_width_high : 0.2534;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.3052, 0.3072, 0.3092", \
            "0.3152, 0.3172, 0.3192", \
            "0.3252, 0.3272, 0.3292" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.3552, 0.3572, 0.3592", \
            "0.3652, 0.3672, 0.3692", \
            "0.3752, 0.3772, 0.3792" \
          );
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.0756, -0.0736, -0.0716", \
            "-0.0656, -0.0636, -0.0616", \
            "-0.0556, -0.0536, -0.0516" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.1256, -0.1236, -0.1216", \
            "-0.1156, -0.1136, -0.1116", \
            "-0.1056, -0.1036, -0.1016" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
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
        related_pin : "P";
        timing_sense : non_unate;
        timing_type : rising_edge;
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
        cell_fall (delay_3x4) {
          values ( \
            "2.8004, 2.8024, 2.8044, 2.8064", \
            "2.8104, 2.8124, 2.8144, 2.8164", \
            "2.8204, 2.8224, 2.8244, 2.8264" \
          );
        }
        fall_transition (delay_3x4) {
          values ( \
            "2.9004, 2.9024, 2.9044, 2.9064", \
            "2.9104, 2.9124, 2.9144, 2.9164", \
            "2.9204, 2.9224, 2.9244, 2.9264" \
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
