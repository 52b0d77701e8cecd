/* written by hand for tests/test_datasheet.py; each table entry is lead.SL, S and L the positions of its slew and load */
library (test_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.6;
  operating_conditions (ss_test) {
    voltage : 1.6;
  }
  default_operating_conditions : ss_test;
  lu_table_template (delay_test_th22) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 3, 4");
    index_2 ("1, 2, 3, 4");
  }
  power_lut_template (energy_test_th22) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_transition_time;
    index_1 ("1, 2, 3, 4");
    index_2 ("1, 2, 3, 4");
  }
  cell (test_th22) {
    area : 4.7952;
    cell_leakage_power : 10.5;
    leakage_power () {
      when : "!A&!B&!Q";
      value : 10.1;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 10.9;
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
      capacitance : 10.002;
    }
    pin (B) {
      direction : input;
      capacitance : 10.003;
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
          index_1 ("0.0005, 0.002, 0.006, 0.04, 0.2");
          index_2 ("0.01, 0.03, 0.12, 0.5");
          values ("11.11, 11.21, 11.31, 11.41", \
            "11.12, 11.22, 11.32, 11.42", \
            "11.13, 11.23, 11.33, 11.43", \
            "11.14, 11.24, 11.34, 11.44", \
            "11.15, 11.25, 11.35, 11.45");
        }
        rise_transition (delay_test_th22) {
          index_1 ("0.0005, 0.002, 0.006, 0.04, 0.2");
          index_2 ("0.01, 0.03, 0.12, 0.5");
          values ("13.11, 13.21, 13.31, 13.41", \
            "13.12, 13.22, 13.32, 13.42", \
            "13.13, 13.23, 13.33, 13.43", \
            "13.14, 13.24, 13.34, 13.44", \
            "13.15, 13.25, 13.35, 13.45");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_fall (delay_test_th22) {
          index_1 ("0.0005, 0.002, 0.006, 0.04, 0.2");
          index_2 ("0.01, 0.03, 0.12, 0.5");
          values ("12.11, 12.21, 12.31, 12.41", \
            "12.12, 12.22, 12.32, 12.42", \
            "12.13, 12.23, 12.33, 12.43", \
            "12.14, 12.24, 12.34, 12.44", \
            "12.15, 12.25, 12.35, 12.45");
        }
        fall_transition (delay_test_th22) {
          index_1 ("0.0005, 0.002, 0.006, 0.04, 0.2");
          index_2 ("0.01, 0.03, 0.12, 0.5");
          values ("14.11, 14.21, 14.31, 14.41", \
            "14.12, 14.22, 14.32, 14.42", \
            "14.13, 14.23, 14.33, 14.43", \
            "14.14, 14.24, 14.34, 14.44", \
            "14.15, 14.25, 14.35, 14.45");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_test_th22) {
          index_1 ("0.0005, 0.002, 0.006, 0.04, 0.2");
          index_2 ("0.01, 0.03, 0.12, 0.5");
          values ("15.11, 15.21, 15.31, 15.41", \
            "15.12, 15.22, 15.32, 15.42", \
            "15.13, 15.23, 15.33, 15.43", \
            "15.14, 15.24, 15.34, 15.44", \
            "15.15, 15.25, 15.35, 15.45");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (energy_test_th22) {
          index_1 ("0.0005, 0.002, 0.006, 0.04, 0.2");
          index_2 ("0.01, 0.03, 0.12, 0.5");
          values ("-16.11, -16.21, -16.31, -16.41", \
            "-16.12, -16.22, -16.32, -16.42", \
            "-16.13, -16.23, -16.33, -16.43", \
            "-16.14, -16.24, -16.34, -16.44", \
            "-16.15, -16.25, -16.35, -16.45");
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
