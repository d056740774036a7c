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
    index_2 ("0.002, 0.012, 0.045, 0.15, 0.5");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.16, 0.4, 1");
    index_2 ("0.002, 0.012, 0.045, 0.15, 0.5");
  }
  cell (ibd_inv_4) {
    area : 9.6768;
    cell_leakage_power : 205.637;
    leakage_power () {
      value : 145.37;
      when : "!A";
    }
    leakage_power () {
      value : 265.904;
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
          "0.0167909, 0.0252929, 0.0524413, 0.137193, 0.418636",  \
          "0.0265984, 0.0408704, 0.0693129, 0.154238, 0.435853",  \
          "0.0388466, 0.0635846, 0.109447, 0.197276, 0.478981",  \
          "0.0537862, 0.0927296, 0.169265, 0.29894, 0.582928",  \
          "0.0716639, 0.130726, 0.251736, 0.469595, 0.843787" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.002, 0.012, 0.045, 0.15, 0.5");
          values ( \
          "0.00918594, 0.0194163, 0.0580181, 0.180861, 0.590363",  \
          "0.0184267, 0.0271803, 0.0587983, 0.18086, 0.590363",  \
          "0.0334014, 0.0490918, 0.0781642, 0.182109, 0.590363",  \
          "0.0584568, 0.0846504, 0.133377, 0.221732, 0.590398",  \
          "0.106162, 0.147489, 0.22888, 0.36668, 0.661346" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.002, 0.012, 0.045, 0.15, 0.5");
          values ( \
          "0.0152171, 0.0218584, 0.0418614, 0.104342, 0.312008",  \
          "0.0248535, 0.0371316, 0.0597075, 0.122319, 0.330076",  \
          "0.0374334, 0.0593591, 0.0989736, 0.167554, 0.375314",  \
          "0.0531907, 0.0889694, 0.156906, 0.268623, 0.484277",  \
          "0.0727384, 0.128646, 0.239785, 0.432258, 0.753059" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.002, 0.012, 0.045, 0.15, 0.5");
          values ( \
          "0.00703017, 0.0134448, 0.0396545, 0.123615, 0.403508",  \
          "0.0151696, 0.021789, 0.0413573, 0.123614, 0.403508",  \
          "0.0295142, 0.0416086, 0.0629611, 0.12716, 0.403508",  \
          "0.0545068, 0.0759043, 0.113202, 0.174111, 0.406151",  \
          "0.102728, 0.138734, 0.204529, 0.309022, 0.498648" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.002, 0.012, 0.045, 0.15, 0.5");
          values ( \
          "0.010884, 0.0113809, 0.0119996, 0.0123464, 0.0124813",  \
          "0.0109597, 0.0110797, 0.0115203, 0.0120692, 0.0123804",  \
          "0.0120019, 0.0116791, 0.0115169, 0.0117823, 0.0122064",  \
          "0.0153402, 0.0143361, 0.0131513, 0.0123187, 0.0121991",  \
          "0.0248092, 0.0227395, 0.0196118, 0.0163216, 0.0138393" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.002, 0.012, 0.045, 0.15, 0.5");
          values ( \
          "-0.00301409, -0.00241588, -0.00185865, -0.00160145, -0.00150963",  \
          "-0.00307878, -0.00285263, -0.00229691, -0.00181364, -0.00158772",  \
          "-0.00212583, -0.00240343, -0.00242394, -0.00205031, -0.00170395",  \
          "0.00114721, 0.000128111, -0.00100445, -0.00163892, -0.00166078",  \
          "0.0105655, 0.00842942, 0.00519724, 0.00198414, -0.000182601" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00991271;
      rise_capacitance : 0.00991183;
      fall_capacitance : 0.00991358;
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
