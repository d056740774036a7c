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
  cell (ibd_dand2_1) {
    area : 16.9344;
    cell_leakage_power : 106.226;
    leakage_power () {
      value : 76.6329;
      when : "!A&!B&!CLK";
    }
    leakage_power () {
      value : 96.314;
      when : "!A&!B&CLK";
    }
    leakage_power () {
      value : 82.1427;
      when : "!A&B&!CLK";
    }
    leakage_power () {
      value : 145.937;
      when : "!A&B&CLK";
    }
    leakage_power () {
      value : 78.3903;
      when : "A&!B&!CLK";
    }
    leakage_power () {
      value : 112.74;
      when : "A&!B&CLK";
    }
    leakage_power () {
      value : 94.4797;
      when : "A&B&!CLK";
    }
    leakage_power () {
      value : 163.174;
      when : "A&B&CLK";
    }
    pin (Y) {
      direction : "output";
      function : "(A & B) & CLK";
      max_capacitance : 0.12;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.086721, 0.101744, 0.135125, 0.243432, 0.549034",  \
          "0.101076, 0.116055, 0.149488, 0.257894, 0.563532",  \
          "0.13375, 0.149128, 0.182949, 0.291675, 0.597447",  \
          "0.19739, 0.215024, 0.251769, 0.363458, 0.670484",  \
          "0.332417, 0.354697, 0.397675, 0.517222, 0.833176" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0254664, 0.0399082, 0.0789499, 0.219779, 0.625725",  \
          "0.0254848, 0.0399276, 0.078956, 0.219779, 0.625725",  \
          "0.0267306, 0.0407241, 0.0791838, 0.219786, 0.625724",  \
          "0.0315129, 0.0452564, 0.0825289, 0.220999, 0.625726",  \
          "0.0395217, 0.0533233, 0.0889824, 0.224948, 0.628451" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0747808, 0.0899907, 0.125714, 0.244521, 0.580278",  \
          "0.0916648, 0.106785, 0.142522, 0.261437, 0.597251",  \
          "0.131498, 0.146667, 0.182414, 0.301542, 0.637528",  \
          "0.194015, 0.210467, 0.246876, 0.366274, 0.702286",  \
          "0.287409, 0.307141, 0.345827, 0.4653, 0.801631" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.025428, 0.041733, 0.0864596, 0.245925, 0.703287",  \
          "0.0254662, 0.0417716, 0.0864677, 0.245926, 0.703286",  \
          "0.0268681, 0.0425189, 0.0866566, 0.24595, 0.703291",  \
          "0.0334007, 0.0474517, 0.0892658, 0.246855, 0.703463",  \
          "0.0462326, 0.0587134, 0.0959657, 0.249282, 0.704998" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0753931, 0.0903715, 0.123717, 0.232031, 0.537649",  \
          "0.0917251, 0.106633, 0.14015, 0.248698, 0.554397",  \
          "0.135325, 0.150663, 0.184553, 0.293527, 0.599452",  \
          "0.220346, 0.238225, 0.275144, 0.387389, 0.694694",  \
          "0.392751, 0.416783, 0.46169, 0.583869, 0.901837" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0254728, 0.0399198, 0.0789518, 0.219779, 0.625724",  \
          "0.025532, 0.0399797, 0.0789685, 0.21978, 0.625725",  \
          "0.0271908, 0.0410235, 0.0792675, 0.219789, 0.625724",  \
          "0.0326528, 0.0454164, 0.082337, 0.220973, 0.625725",  \
          "0.0416496, 0.0537793, 0.0877301, 0.224019, 0.628131" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.082484, 0.0974547, 0.130836, 0.239232, 0.544898",  \
          "0.0977011, 0.112656, 0.146121, 0.254616, 0.56032",  \
          "0.135698, 0.151064, 0.184952, 0.293818, 0.599685",  \
          "0.211769, 0.229552, 0.266326, 0.37815, 0.685256",  \
          "0.368748, 0.391877, 0.435593, 0.555784, 0.872116" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0254731, 0.0399206, 0.0789506, 0.219779, 0.625725",  \
          "0.0255044, 0.0399499, 0.0789586, 0.219779, 0.625725",  \
          "0.0269724, 0.0408627, 0.0792194, 0.219788, 0.625725",  \
          "0.0322293, 0.0455141, 0.082446, 0.220902, 0.625725",  \
          "0.0408552, 0.0539219, 0.0885663, 0.224353, 0.628147" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0059221, 0.00650944, 0.00753576, 0.0103521, 0.0179923",  \
          "0.00592539, 0.00650067, 0.007536, 0.010374, 0.0180223",  \
          "0.00643325, 0.00702397, 0.00811869, 0.0110315, 0.0187134",  \
          "0.00820203, 0.00885175, 0.0100944, 0.0132662, 0.021129",  \
          "0.0133948, 0.0141778, 0.0156558, 0.0192582, 0.0276497" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.0109246, 0.0110875, 0.0112642, 0.0114217, 0.0115364",  \
          "0.0107861, 0.0109306, 0.0111073, 0.0112844, 0.0114068",  \
          "0.0107714, 0.0108843, 0.0110571, 0.0112722, 0.0114253",  \
          "0.0112485, 0.01132, 0.0114617, 0.0116878, 0.0118741",  \
          "0.0130208, 0.0130382, 0.013123, 0.0133203, 0.0135271" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00674582, 0.00732338, 0.00834106, 0.0111581, 0.018801",  \
          "0.00697722, 0.00753169, 0.00858069, 0.01145, 0.019113",  \
          "0.00826858, 0.00883378, 0.00993259, 0.0129044, 0.0206285",  \
          "0.0112919, 0.0119512, 0.0131977, 0.0164095, 0.0243305",  \
          "0.0179923, 0.0188548, 0.0204418, 0.0241755, 0.0326763" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.16, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.12");
          values ( \
          "0.00692572, 0.00750135, 0.00852624, 0.011362, 0.0190158",  \
          "0.00703215, 0.00760022, 0.00864083, 0.0114985, 0.0191622",  \
          "0.00784973, 0.00843036, 0.00953456, 0.0124802, 0.020187",  \
          "0.0101923, 0.0108439, 0.0120876, 0.0152864, 0.0231809",  \
          "0.0158887, 0.0167061, 0.0182279, 0.0218748, 0.0303028" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00156732;
      rise_capacitance : 0.00198597;
      fall_capacitance : 0.00114867;
    }
    pin (B) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00143952;
      rise_capacitance : 0.00184703;
      fall_capacitance : 0.00103201;
    }
    pin (CLK) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00291953;
      rise_capacitance : 0.0029612;
      fall_capacitance : 0.00287787;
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
