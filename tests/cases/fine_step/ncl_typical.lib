/* written for the fine-step tests; each value encodes its row and column */
library (ncl_typical) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_test_inv) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (test_inv) {
    area : 1;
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
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.111, 0.112", "0.121, 0.122");
        }
        rise_transition (delay_test_inv) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.211, 0.212", "0.221, 0.222");
        }
        cell_fall (delay_test_inv) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.311, 0.312", "0.321, 0.322");
        }
      }
    }
  }
}
