/* written for the test of scripts/block_second.py: rise and fall far apart, and two conditional groups of one edge */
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
  lu_table_template (delay_load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (ncl_th22_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_fall (delay) {
          index_1 ("0.0, 0.1");
          index_2 ("0.0, 0.01");
          values ("0.30, 0.50", \
            "0.34, 0.54");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (delay) {
          index_1 ("0.0, 0.1");
          index_2 ("0.0, 0.01");
          values ("0.10, 0.20", \
            "0.12, 0.22");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "!A";
        cell_fall (delay) {
          index_1 ("0.0, 0.1");
          index_2 ("0.0, 0.01");
          values ("0.30, 0.50", \
            "0.34, 0.54");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A";
        cell_rise (delay_load_first) {
          index_1 ("0.0, 0.01");
          index_2 ("0.0, 0.1");
          values ("0.10, 0.12", \
            "0.20, 0.22");
        }
      }
    }
  }
  cell (ncl_th22n_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (RST) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B&!RST";
        cell_rise (delay) {
          index_1 ("0.0, 0.1");
          index_2 ("0.0, 0.01");
          values ("0.40, 0.40", \
            "0.40, 0.40");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B&RST";
        cell_rise (delay) {
          index_1 ("0.0, 0.1");
          index_2 ("0.0, 0.01");
          values ("0.10, 0.10", \
            "0.10, 0.10");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A&RST";
        cell_rise (delay) {
          index_1 ("0.0, 0.1");
          index_2 ("0.0, 0.01");
          values ("0.10, 0.10", \
            "0.10, 0.10");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A&!RST";
        cell_rise (delay) {
          index_1 ("0.0, 0.1");
          index_2 ("0.0, 0.01");
          values ("0.40, 0.40", \
            "0.40, 0.40");
        }
      }
    }
  }
  cell (ncl_inv_1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay) {
          index_1 ("0.0, 0.1");
          index_2 ("0.0, 0.01");
          values ("0.05, 0.15", \
            "0.07, 0.17");
        }
        cell_fall (delay) {
          index_1 ("0.0, 0.1");
          index_2 ("0.0, 0.01");
          values ("0.04, 0.10", \
            "0.06, 0.12");
        }
      }
    }
  }
}
