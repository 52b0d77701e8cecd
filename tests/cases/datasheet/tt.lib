/* written by hand for tests/test_datasheet.py; each table entry is lead.SL, S and L the positions of its slew and load */
library (test_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
  operating_conditions (tt_test) {
    voltage : 1.8;
  }
  default_operating_conditions : tt_test;
  lu_table_template (delay_test_th22) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4");
    index_2 ("1, 2, 3, 4");
  }
  power_lut_template (energy_test_th22) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4");
    index_2 ("1, 2, 3, 4");
  }
  cell (test_th22) {
    area : 4.7952;
    cell_leakage_power : 0.5;
    leakage_power () {
      when : "!A&!B&!Q";
      value : 0.1;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 0.9;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               L H : - : N, \
               H L : - : N, \
               H H : - : H";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      internal_node : "IQ";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (delay_test_th22) {
          index_1 ("0.01, 0.03, 0.12, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.04, 0.2");
          values ("1.11, 1.12, 1.13, 1.14, 1.15", \
            "1.21, 1.22, 1.23, 1.24, 1.25", \
            "1.31, 1.32, 1.33, 1.34, 1.35", \
            "1.41, 1.42, 1.43, 1.44, 1.45");
        }
        rise_transition (delay_test_th22) {
          index_1 ("0.01, 0.03, 0.12, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.04, 0.2");
          values ("3.11, 3.12, 3.13, 3.14, 3.15", \
            "3.21, 3.22, 3.23, 3.24, 3.25", \
            "3.31, 3.32, 3.33, 3.34, 3.35", \
            "3.41, 3.42, 3.43, 3.44, 3.45");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_fall (delay_test_th22) {
          index_1 ("0.01, 0.03, 0.12, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.04, 0.2");
          values ("2.11, 2.12, 2.13, 2.14, 2.15", \
            "2.21, 2.22, 2.23, 2.24, 2.25", \
            "2.31, 2.32, 2.33, 2.34, 2.35", \
            "2.41, 2.42, 2.43, 2.44, 2.45");
        }
        fall_transition (delay_test_th22) {
          index_1 ("0.01, 0.03, 0.12, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.04, 0.2");
          values ("4.11, 4.12, 4.13, 4.14, 4.15", \
            "4.21, 4.22, 4.23, 4.24, 4.25", \
            "4.31, 4.32, 4.33, 4.34, 4.35", \
            "4.41, 4.42, 4.43, 4.44, 4.45");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_test_th22) {
          index_1 ("0.01, 0.03, 0.12, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.04, 0.2");
          values ("5.11, 5.12, 5.13, 5.14, 5.15", \
            "5.21, 5.22, 5.23, 5.24, 5.25", \
            "5.31, 5.32, 5.33, 5.34, 5.35", \
            "5.41, 5.42, 5.43, 5.44, 5.45");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (energy_test_th22) {
          index_1 ("0.01, 0.03, 0.12, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.04, 0.2");
          values ("-6.11, -6.12, -6.13, -6.14, -6.15", \
            "-6.21, -6.22, -6.23, -6.24, -6.25", \
            "-6.31, -6.32, -6.33, -6.34, -6.35", \
            "-6.41, -6.42, -6.43, -6.44, -6.45");
        }
      }
    }
  }
  cell (test_tap) {
    area : 1.5984;
    dont_use : true;
    pg_pin (VGND) {
      pg_type : primary_ground;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
    }
  }
  cell (test_tie) {
    area : 6.3936;
    cell_leakage_power : 0;
    pg_pin (VGND) {
      pg_type : primary_ground;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
    }
    pin (HI) {
      direction : output;
      function : "1";
    }
    pin (LO) {
      direction : output;
      function : "0";
    }
  }
}
