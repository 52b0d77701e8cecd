library (ncl_tt_025C_1v80) {
  time_unit : "1ns";
  cell (ncl_inv_1) {
    area : 4.795;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
  }
}
