/* Cells that the Verilog generator must refuse, each for one reason, and two two-input cells
   that it must take. Their model sources are in verilog_model/. */

library (verilog_faults) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.001, 0.0234, 0.0648, 0.18");
  }
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.001, 0.0234");
  }
  lu_table_template (delay_1x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186");
    index_2 ("0.001, 0.0234, 0.0648, 0.18");
  }
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.0234, 0.0648");
    index_2 ("0.0186, 0.0966, 0.3294, 0.6408");
  }
  lu_table_template (setup_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.0186, 0.0966, 0.3294");
  }
  cell (ibd_case_nand2) {
    area : 4.8384;
    pin (A) {
      direction : input;
      timing () {
        related_pin : "B";
        timing_type : setup_rising;
        rise_constraint (setup_3x3) {
          values ( \
            "0.050, 0.052, 0.054", \
            "0.060, 0.062, 0.064", \
            "0.070, 0.072, 0.074" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : negative_unate;
        cell_rise (delay_3x4) {
          values ( \
            "0.900, 0.902, 0.904, 0.906", \
            "0.910, 0.912, 0.914, 0.916", \
            "0.920, 0.922, 0.924, 0.926" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.950, 0.952, 0.954, 0.956", \
            "0.960, 0.962, 0.964, 0.966", \
            "0.970, 0.972, 0.974, 0.976" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          values ( \
            "0.100, 0.102, 0.104, 0.106", \
            "0.110, 0.112, 0.114, 0.116", \
            "0.120, 0.122, 0.124, 0.126" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.300, 0.302, 0.304, 0.306", \
            "0.310, 0.312, 0.314, 0.316", \
            "0.320, 0.322, 0.324, 0.326" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_3x4) {
          values ( \
            "0.500, 0.502, 0.504, 0.506", \
            "0.510, 0.512, 0.514, 0.516", \
            "0.520, 0.522, 0.524, 0.526" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.700, 0.702, 0.704, 0.706", \
            "0.710, 0.712, 0.714, 0.716", \
            "0.720, 0.722, 0.724, 0.726" \
          );
        }
      }
    }
  }
  cell (ibd_case_orphan) {
    area : 4.8384;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x4) {
          values ( \
            "0.100, 0.102, 0.104, 0.106", \
            "0.110, 0.112, 0.114, 0.116", \
            "0.120, 0.122, 0.124, 0.126" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.300, 0.302, 0.304, 0.306", \
            "0.310, 0.312, 0.314, 0.316", \
            "0.320, 0.322, 0.324, 0.326" \
          );
        }
      }
    }
  }
  cell (ibd_case_noend) {
    area : 4.8384;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x4) {
          values ( \
            "0.100, 0.102, 0.104, 0.106", \
            "0.110, 0.112, 0.114, 0.116", \
            "0.120, 0.122, 0.124, 0.126" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.300, 0.302, 0.304, 0.306", \
            "0.310, 0.312, 0.314, 0.316", \
            "0.320, 0.322, 0.324, 0.326" \
          );
        }
      }
    }
  }
  cell (ibd_case_noport) {
    area : 4.8384;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x4) {
          values ( \
            "0.100, 0.102, 0.104, 0.106", \
            "0.110, 0.112, 0.114, 0.116", \
            "0.120, 0.122, 0.124, 0.126" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.300, 0.302, 0.304, 0.306", \
            "0.310, 0.312, 0.314, 0.316", \
            "0.320, 0.322, 0.324, 0.326" \
          );
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_3x4) {
          values ( \
            "0.100, 0.102, 0.104, 0.106", \
            "0.110, 0.112, 0.114, 0.116", \
            "0.120, 0.122, 0.124, 0.126" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.300, 0.302, 0.304, 0.306", \
            "0.310, 0.312, 0.314, 0.316", \
            "0.320, 0.322, 0.324, 0.326" \
          );
        }
      }
    }
  }
  cell (ibd_case_nofall) {
    area : 4.8384;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x4) {
          values ( \
            "0.100, 0.102, 0.104, 0.106", \
            "0.110, 0.112, 0.114, 0.116", \
            "0.120, 0.122, 0.124, 0.126" \
          );
        }
      }
    }
  }
  cell (ibd_case_narrow) {
    area : 4.8384;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          values ( \
            "0.100, 0.102", \
            "0.110, 0.112", \
            "0.120, 0.122" \
          );
        }
        cell_fall (delay_3x2) {
          values ( \
            "0.300, 0.302", \
            "0.310, 0.312", \
            "0.320, 0.322" \
          );
        }
      }
    }
  }
  cell (ibd_case_short) {
    area : 4.8384;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_1x4) {
          values ( \
            "0.100, 0.102, 0.104, 0.106" \
          );
        }
        cell_fall (delay_1x4) {
          values ( \
            "0.300, 0.302, 0.304, 0.306" \
          );
        }
      }
    }
  }
  cell (ibd_case_swapped) {
    area : 4.8384;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (load_by_slew) {
          values ( \
            "0.100, 0.102, 0.104, 0.106", \
            "0.110, 0.112, 0.114, 0.116", \
            "0.120, 0.122, 0.124, 0.126" \
          );
        }
        cell_fall (load_by_slew) {
          values ( \
            "0.300, 0.302, 0.304, 0.306", \
            "0.310, 0.312, 0.314, 0.316", \
            "0.320, 0.322, 0.324, 0.326" \
          );
        }
      }
    }
  }
  cell (ibd_case_whenonly) {
    area : 4.8384;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "A";
        cell_rise (delay_3x4) {
          values ( \
            "0.100, 0.102, 0.104, 0.106", \
            "0.110, 0.112, 0.114, 0.116", \
            "0.120, 0.122, 0.124, 0.126" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.300, 0.302, 0.304, 0.306", \
            "0.310, 0.312, 0.314, 0.316", \
            "0.320, 0.322, 0.324, 0.326" \
          );
        }
      }
    }
  }
  cell (ibd_case_twice) {
    area : 4.8384;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x4) {
          values ( \
            "0.100, 0.102, 0.104, 0.106", \
            "0.110, 0.112, 0.114, 0.116", \
            "0.120, 0.122, 0.124, 0.126" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.300, 0.302, 0.304, 0.306", \
            "0.310, 0.312, 0.314, 0.316", \
            "0.320, 0.322, 0.324, 0.326" \
          );
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_3x4) {
          values ( \
            "0.100, 0.102, 0.104, 0.106", \
            "0.110, 0.112, 0.114, 0.116", \
            "0.120, 0.122, 0.124, 0.126" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.300, 0.302, 0.304, 0.306", \
            "0.310, 0.312, 0.314, 0.316", \
            "0.320, 0.322, 0.324, 0.326" \
          );
        }
      }
    }
  }
  cell (ibd_case_edge) {
    area : 4.8384;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          values ( \
            "0.100, 0.102, 0.104, 0.106", \
            "0.110, 0.112, 0.114, 0.116", \
            "0.120, 0.122, 0.124, 0.126" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.300, 0.302, 0.304, 0.306", \
            "0.310, 0.312, 0.314, 0.316", \
            "0.320, 0.322, 0.324, 0.326" \
          );
        }
      }
    }
  }
  cell (ibd_case_timescale) {
    area : 4.8384;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x4) {
          values ( \
            "0.100, 0.102, 0.104, 0.106", \
            "0.110, 0.112, 0.114, 0.116", \
            "0.120, 0.122, 0.124, 0.126" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.300, 0.302, 0.304, 0.306", \
            "0.310, 0.312, 0.314, 0.316", \
            "0.320, 0.322, 0.324, 0.326" \
          );
        }
      }
    }
  }
  cell (ibd_case_negative) {
    area : 4.8384;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x4) {
          values ( \
            "0.100, 0.102, 0.104, 0.106", \
            "0.110, 0.112, 0.114, 0.116", \
            "0.120, 0.122, 0.124, 0.126" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.300, 0.302, 0.304, 0.306", \
            "0.310, 0.312, -0.004, 0.316", \
            "0.320, 0.322, 0.324, 0.326" \
          );
        }
      }
    }
  }
  cell (ibd_case_edges) {
    area : 4.8384;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational_fall;
        cell_fall (delay_3x4) {
          values ( \
            "0.3004, 0.3024, 0.3044, 0.3064", \
            "0.3104, 0.3124, 0.3144, 0.3164", \
            "0.3204, 0.3224, 0.3244, 0.3264" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational_rise;
        cell_rise (delay_3x4) {
          values ( \
            "0.4004, 0.4024, 0.4044, 0.4064", \
            "0.4104, 0.4124, 0.4144, 0.4164", \
            "0.4204, 0.4224, 0.4244, 0.4264" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        cell_fall (delay_3x4) {
          values ( \
            "0.5004, 0.5024, 0.5044, 0.5064", \
            "0.5104, 0.5124, 0.5144, 0.5164", \
            "0.5204, 0.5224, 0.5244, 0.5264" \
          );
        }
      }
    }
  }
  cell (ibd_case_nonunate) {
    area : 4.8384;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational_rise;
        cell_rise (delay_3x4) {
          values ( \
            "0.3004, 0.3024, 0.3044, 0.3064", \
            "0.3104, 0.3124, 0.3144, 0.3164", \
            "0.3204, 0.3224, 0.3244, 0.3264" \
          );
        }
      }
    }
  }
  cell (ibd_case_mixed) {
    area : 4.8384;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          values ( \
            "0.3004, 0.3024, 0.3044, 0.3064", \
            "0.3104, 0.3124, 0.3144, 0.3164", \
            "0.3204, 0.3224, 0.3244, 0.3264" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.4004, 0.4024, 0.4044, 0.4064", \
            "0.4104, 0.4124, 0.4144, 0.4164", \
            "0.4204, 0.4224, 0.4244, 0.4264" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_3x4) {
          values ( \
            "0.5004, 0.5024, 0.5044, 0.5064", \
            "0.5104, 0.5124, 0.5144, 0.5164", \
            "0.5204, 0.5224, 0.5244, 0.5264" \
          );
        }
      }
    }
  }
  cell (ibd_case_risetwice) {
    area : 4.8384;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_3x4) {
          values ( \
            "0.3004, 0.3024, 0.3044, 0.3064", \
            "0.3104, 0.3124, 0.3144, 0.3164", \
            "0.3204, 0.3224, 0.3244, 0.3264" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_3x4) {
          values ( \
            "0.5004, 0.5024, 0.5044, 0.5064", \
            "0.5104, 0.5124, 0.5144, 0.5164", \
            "0.5204, 0.5224, 0.5244, 0.5264" \
          );
        }
      }
    }
  }
  cell (ibd_case_norise) {
    area : 4.8384;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        rise_transition (delay_3x4) {
          values ( \
            "0.3004, 0.3024, 0.3044, 0.3064", \
            "0.3104, 0.3124, 0.3144, 0.3164", \
            "0.3204, 0.3224, 0.3244, 0.3264" \
          );
        }
      }
    }
  }
}
