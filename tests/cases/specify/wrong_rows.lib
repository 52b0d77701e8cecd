library (specify_rows) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.2");
    index_2 ("0.001, 0.01");
  }
  cell (test_inv) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (slew_by_load) {
          values ("0.011, 0.012", \
                  "0.021, 0.022");
        }
        cell_fall (slew_by_load) {
          values ("0.111, 0.112", \
                  "0.121, 0.122", \
                  "0.131, 0.132");
        }
      }
    }
  }
}
