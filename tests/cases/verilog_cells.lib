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
  cell (ibd_tap_1) {
    area : 4.8384;
  }
  cell (ibd_fill_1) {
    area : 2.4192;
  }
}
