/* test case of tests/test_kit_compare.py in the form of the kit's Liberty; each delay is linear in slew and load, so
   bilinear interpolation is exact: cell_rise 0.05 (A) or 0.04 (B) + 0.2 slew + 5 load, cell_fall 0.15 (A) or
   0.14 (B) + 0.3 slew + 6 load, in ns and pF */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    library_features("report_delay_calculation");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;

    cell ("sky130_fd_sc_hd__or2_1") {
        area : 6.2560000000;
        pin ("A") {
            capacitance : 0.0015210000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0015010000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (B)";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("0.0010000000, 0.0100000000, 0.0500000000");
                    values("0.1590000000, 0.2130000000, 0.4530000000", \
                           "0.1710000000, 0.2250000000, 0.4650000000", \
                           "0.2160000000, 0.2700000000, 0.5100000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("0.0010000000, 0.0100000000, 0.0500000000");
                    values("0.0570000000, 0.1020000000, 0.3020000000", \
                           "0.0650000000, 0.1100000000, 0.3100000000", \
                           "0.0950000000, 0.1400000000, 0.3400000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("0.0010000000, 0.0100000000, 0.0500000000");
                    values("0.0440000000, 0.1250000000, 0.4850000000", \
                           "0.0640000000, 0.1450000000, 0.5050000000", \
                           "0.1390000000, 0.2200000000, 0.5800000000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("0.0010000000, 0.0100000000, 0.0500000000");
                    values("0.0380000000, 0.1460000000, 0.6260000000", \
                           "0.0620000000, 0.1700000000, 0.6500000000", \
                           "0.1520000000, 0.2600000000, 0.7400000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("0.0010000000, 0.0100000000, 0.0500000000");
                    values("0.1490000000, 0.2030000000, 0.4430000000", \
                           "0.1610000000, 0.2150000000, 0.4550000000", \
                           "0.2060000000, 0.2600000000, 0.5000000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("0.0010000000, 0.0100000000, 0.0500000000");
                    values("0.0470000000, 0.0920000000, 0.2920000000", \
                           "0.0550000000, 0.1000000000, 0.3000000000", \
                           "0.0850000000, 0.1300000000, 0.3300000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("0.0010000000, 0.0100000000, 0.0500000000");
                    values("0.0440000000, 0.1250000000, 0.4850000000", \
                           "0.0640000000, 0.1450000000, 0.5050000000", \
                           "0.1390000000, 0.2200000000, 0.5800000000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("0.0010000000, 0.0100000000, 0.0500000000");
                    values("0.0380000000, 0.1460000000, 0.6260000000", \
                           "0.0620000000, 0.1700000000, 0.6500000000", \
                           "0.1520000000, 0.2600000000, 0.7400000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
