library (test_tt) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell (test_other) {
    area : 4.7952;
  }
}
