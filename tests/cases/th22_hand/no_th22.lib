/* written for the test of scripts/th22_hand.py: each entry encodes its edge, row and column */
library (test) {
  cell (ncl_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
  }
}
