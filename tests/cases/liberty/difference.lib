/* Difference case: one inverter with all four tables and both capacitances */
library ("case_difference") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }

    cell ("case_inv") {
        area : 3.7500000000;
        pin ("A") {
            capacitance : 0.0023500000;
            direction : "input";
            fall_capacitance : 0.0023000000;
            rise_capacitance : 0.0024000000;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0310000000, 0.8420000000", \
                        "-0.0010000000, 1.1730000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0520000000, 0.9030000000", \
                        "0.2440000000, 1.2660000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0440000000, 0.2920000000", \
                        "0.1170000000, 0.4050000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0610000000, 0.3310000000", \
                        "0.1490000000, 0.5220000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }

}
