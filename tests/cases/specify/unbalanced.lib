library (specify_unbalanced) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (test_inv) {
    pin (A) {
      direction : input;
      capacitance : 0.002;

    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
