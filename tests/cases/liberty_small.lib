/* Small library for the reader tests. Every table entry is different,
   so that a swapped index or a misplaced row shows. */

library (ibdomino_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;  /* a comment after an attribute */
  wire_load_selection (plain) {
    wire_load_from_area (0, 635, "small");
    wire_load_from_area (635, 1.27008e+06, "large");
  }
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.05, 0.2");
  }
  power_lut_template (passive_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.1, 0.5");
  }
  cell (case_inv) {
    area : 9.6768;
    cell_footprint : "inv";
    pin (A) {
      direction : input;
      capacitance : 0.0042;
      internal_power () {
        rise_power (passive_3) {
          values ("0.0011, 0.0012, 0.0013");
        }
      }
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.03, 0.2, 0.9");
          index_2 ("0.002, 0.02, 0.08, 0.3");
          values ( \
            "0.101, 0.102, 0.103, 0.104", \
            "0.111, 0.112, 0.113, 0.114", \
            "0.121, 0.122, 0.123, 0.124" \
          );
        }
        cell_fall (delay_3x4) {
          values ("0.201, 0.202, 0.203, 0.204", "0.211, 0.212, 0.213, 0.214", \
                  "0.221, 0.222, 0.223, 0.224");
        }
        fall_transition (scalar) {
          values ("0.05");
        }
      }
    }
  }
  cell (case_tie) {
    area : 4.84;
    statetable ("A", "int_A") {
      table : "L : - : L ,\
               H : - : H ";
    }
    pin (B, C) {
      direction : "inout";
    }
  }
}
