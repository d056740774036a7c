/* The three row cells with made-up delays. Every entry of every table is different at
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
  cell (ibd_tap_1) {
    area : 4.8384;
  }
  cell (ibd_fill_1) {
    area : 2.4192;
  }
}
