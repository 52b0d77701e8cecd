library (specify_stray) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (test_inv) {
    pin (A) {
      direction : input;
    }
  }
}
}
