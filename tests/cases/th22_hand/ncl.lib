/* written for the test of scripts/th22_hand.py: each entry encodes its edge, row and column */
library (test) {
  cell (ncl_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
  }
  cell (ncl_th22_1) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "!B";
        cell_fall (delay) {
          index_1 ("0.01, 0.04");
          index_2 ("0.002, 0.005");
          values ("0.2011, 0.2012", \
            "0.2021, 0.2022");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay) {
          index_1 ("0.01, 0.04");
          index_2 ("0.002, 0.005");
          values ("0.1011, 0.1012", \
            "0.1021, 0.1022");
        }
      }
    }
  }
}
