library (ncl_typical) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_test_inv) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4");
    index_2 ("1, 2, 3");
  }
  power_lut_template (energy_test_inv) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4");
    index_2 ("1, 2, 3");
  }
  cell (test_inv) {
    area : 1.5984;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_test_inv) {
          index_1 ("0.01, 0.02724, 0.3, 1.5");
          index_2 ("0.0005, 0.002933, 0.182");
          values ("0.011, 0.012, 0.013", "0.021, 0.022, 0.023", "0.031, 0.032, 0.033", "0.041, 0.042, 0.043");
        }
        rise_transition (delay_test_inv) {
          index_1 ("0.01, 0.02724, 0.3, 1.5");
          index_2 ("0.0005, 0.002933, 0.182");
          values ("0.011, 0.012, 0.013", "0.021, 0.022, 0.023", "0.031, 0.032, 0.033", "0.041, 0.042, 0.043");
        }
        cell_fall (delay_test_inv) {
          index_1 ("0.01, 0.02724, 0.3, 1.5");
          index_2 ("0.0005, 0.002933, 0.182");
          values ("0.011, 0.012, 0.013", "0.021, 0.022, 0.023", "0.031, 0.032, 0.033", "0.041, 0.042, 0.043");
        }
        fall_transition (delay_test_inv) {
          index_1 ("0.01, 0.02724, 0.3, 1.5");
          index_2 ("0.0005, 0.002933, 0.182");
          values ("0.011, 0.012, 0.013", "0.021, 0.022, 0.023", "0.031, 0.032, 0.033", "0.041, 0.042, 0.043");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_test_inv) {
          index_1 ("0.01, 0.02724, 0.3, 1.5");
          index_2 ("0.0005, 0.002933, 0.182");
          values ("0.001, 0.002, 0.003", "0.001, 0.002, 0.003", "0.001, 0.002, 0.003", "0.001, 0.002, 0.003");
        }
        fall_power (energy_test_inv) {
          index_1 ("0.01, 0.02724, 0.3, 1.5");
          index_2 ("0.0005, 0.002933, 0.182");
          values ("0.001, 0.002, 0.003", "0.001, 0.002, 0.003", "0.001, 0.002, 0.003", "0.001, 0.002, 0.003");
        }
      }
    }
  }
  cell (test_tap) {
    area : 0.5328;
    dont_use : true;
  }
}
