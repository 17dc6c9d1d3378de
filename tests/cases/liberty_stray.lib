/* ==============================================================================
   tests/cases/liberty_stray.lib : garbled Liberty, a closing brace too many
   ============================================================================== */

library (tarn_small) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  // a line comment
  comment : "a string with // and /* inside";
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.1, 1.0");
  }
  cell ("tl_inv_1") {
    area : 4.032;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x3) {
          values ("0.011, 0.012, 0.013", \
                  "0.021, 0.022, 0.023");
        }
        cell_fall (delay_2x3) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02, 0.2");
          values ( \
            "0.031, 0.032, 0.033", \
            "0.041, 0.042, 0.043" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (scalar) {
          values ("0.5");
        }
      }
    }
  }
  cell (tl_cfglat_1) {
    area : 10.08; /* a comment after a value */
    pin (GATE) {
      direction : input;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.15, 0.25, \
0.35");
        }
      }
    }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
