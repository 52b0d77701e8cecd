library (specify_th22n) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.05, 0.2");
    index_2 ("0.001, 0.002, 0.01, 0.05");
  }

  cell (test_th22n) {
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
      function : "S";
      internal_node : "S";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B & !RST";
        cell_rise (slew_by_load) {
          values ("0.111, 0.112, 0.113, 0.114", \
                  "0.121, 0.122, 0.123, 0.124", \
                  "0.131, 0.132, 0.133, 0.134", \
                  "0.141, 0.142, 0.143, 0.144");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B & !RST";
        cell_fall (slew_by_load) {
          values ("0.211, 0.212, 0.213, 0.214", \
                  "0.221, 0.222, 0.223, 0.224", \
                  "0.231, 0.232, 0.233, 0.234", \
                  "0.241, 0.242, 0.243, 0.244");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A & !RST";
        cell_rise (slew_by_load) {
          values ("0.311, 0.312, 0.313, 0.314", \
                  "0.321, 0.322, 0.323, 0.324", \
                  "0.331, 0.332, 0.333, 0.334", \
                  "0.341, 0.342, 0.343, 0.344");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "!A & !RST";
        cell_fall (slew_by_load) {
          values ("0.411, 0.412, 0.413, 0.414", \
                  "0.421, 0.422, 0.423, 0.424", \
                  "0.431, 0.432, 0.433, 0.434", \
                  "0.441, 0.442, 0.443, 0.444");
        }
      }
      timing () {
        related_pin : "RST";
        timing_sense : negative_unate;
        when : "A & B";
        cell_rise (slew_by_load) {
          values ("0.511, 0.512, 0.513, 0.514", \
                  "0.521, 0.522, 0.523, 0.524", \
                  "0.531, 0.532, 0.533, 0.534", \
                  "0.541, 0.542, 0.543, 0.544");
        }
        cell_fall (slew_by_load) {
          values ("0.611, 0.612, 0.613, 0.614", \
                  "0.621, 0.622, 0.623, 0.624", \
                  "0.631, 0.632, 0.633, 0.634", \
                  "0.641, 0.642, 0.643, 0.644");
        }
      }
      timing () {
        related_pin : "RST";
        timing_sense : negative_unate;
        when : "!A & B";
        cell_fall (slew_by_load) {
          values ("0.711, 0.712, 0.713, 0.714", \
                  "0.721, 0.722, 0.723, 0.724", \
                  "0.731, 0.732, 0.733, 0.734", \
                  "1.741, 1.742, 1.743, 1.744");
        }
      }
      timing () {
        related_pin : "RST";
        timing_sense : negative_unate;
        when : "A & !B";
        cell_fall (slew_by_load) {
          index_1 ("0.04, 0.1");
          index_2 ("0.005, 0.01");
          values ("0.9, 0.95", "0.97, 0.99");
        }
      }
    }
  }
}
