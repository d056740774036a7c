library (garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.01, 0.05");
  }
  cell (case_buf) {
    area : 4.84
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          values ( \
            "0.101, 0.102, 0.103", \
            "0.111, 0.112, 0.113" \
          );
        }
      }
    }
  }
}
