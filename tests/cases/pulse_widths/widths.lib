/* Clock pins whose pulse widths are given, garbled or left out. */

library (ibdomino_widths) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  cell (ibd_dgiven_1) {
    area : 10.0;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      min_pulse_width_high : 0.5;
      min_pulse_width_low : 0.7;
    }
  }
  cell (ibd_dgarbled_1) {
    area : 10.0;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      min_pulse_width_high : O.5;
      min_pulse_width_low : 0.7;
    }
  }
  cell (ibd_dbare_1) {
    area : 10.0;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
  }
  cell (ibd_dnoclock_1) {
    area : 10.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
