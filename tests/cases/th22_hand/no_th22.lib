/* written for the test of scripts/th22_hand.py: each entry encodes its edge, row and column */
library (test) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (ncl_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
  }
}
