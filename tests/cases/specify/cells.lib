library (specify_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);

  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.05, 0.2");
    index_2 ("0.001, 0.002, 0.01, 0.05");
  }
  /* load first, so index_1 holds loads */
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }

  cell (test_inv) {
    area : 1.5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (slew_by_load) {
          index_1 ("0.01, 0.035, 0.06, 0.2");
          index_2 ("0.001, 0.004, 0.0075, 0.02");
          values ("0.011, 0.012, 0.013, 0.014", \
                  "0.021, 0.022, 0.023, 0.024", \
                  "0.031, 0.032, 0.033, 0.034", \
                  "0.041, 0.042, 0.043, 0.044");
        }
        cell_fall (slew_by_load) {
          values ("0.111, 0.112, 0.113, 0.114", \
                  "0.121, 0.122, 0.123, 0.124", \
                  "0.131, 0.132, 0.133, 0.134", \
                  "0.141, 0.142, 0.143, 0.144");
        }
      }
    }
  }

  cell (test_th12) {
    area : 2.5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      function : "A | B";
      timing () {
        related_pin : "A B";
        timing_sense : positive_unate;
        cell_rise (load_by_slew) {
          index_1 ("0.0005, 0.006, 0.02");
          index_2 ("0.005, 0.045, 0.3");
          values ("0.211, 0.212, 0.213", \
                  "0.221, 0.222, 0.223", \
                  "0.231, 0.232, 0.233");
        }
        cell_fall (load_by_slew) {
          index_1 ("0.0005, 0.006, 0.02");
          index_2 ("0.005, 0.045, 0.3");
          values ("0.311, 0.312, 0.313", \
                  "0.321, 0.322, 0.323", \
                  "0.331, 0.332, 0.333");
        }
      }
    }
  }

  cell (test_th22) {
    area : 4;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    statetable ("A B", "S") {
      table : "L L : - : L, \
               H H : - : H, \
               L H : - : N, \
               H L : - : N";
    }
    pin (Q) {
      direction : output;
      function : "S";
      internal_node : "S";
      /* Q rises on A only with B high and falls on A only with B low */
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (slew_by_load) {
          index_1 ("0.03, 0.05");
          index_2 ("0.004, 0.006");
          values ("0.411, 0.412", "0.421, 0.422");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_fall (slew_by_load) {
          index_1 ("0.03, 0.05");
          index_2 ("0.004, 0.006");
          values ("0.511, 0.512", "0.521, 0.522");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A";
        cell_rise (slew_by_load) {
          values ("0.611, 0.612, 0.613, 0.614", \
                  "0.621, 0.622, 0.623, 0.624", \
                  "0.631, 0.632, 0.633, 0.634", \
                  "0.641, 0.642, 0.643, 0.644");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "!A";
        cell_fall (slew_by_load) {
          values ("0.711, 0.712, 0.713, 0.714", \
                  "0.721, 0.722, 0.723, 0.724", \
                  "0.731, 0.732, 0.733, 0.734", \
                  "0.741, 0.742, 0.743, 0.744");
        }
      }
    }
  }

  cell (test_tap) {
    area : 1;
    pg_pin (VPWR) {
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
    }
  }
}
