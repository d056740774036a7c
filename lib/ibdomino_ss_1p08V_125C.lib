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
