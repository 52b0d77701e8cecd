library (ncl_tt_025C_1v80) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell (ncl_inv_1) {
    area : 4.795;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
  }
}
