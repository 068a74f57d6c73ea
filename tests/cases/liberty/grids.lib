/* Buffers whose four tables share one grid, or all but one of them do */
library ("case_grids") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }

    cell ("case_shared") {
        area : 3.7500000000;
        pin ("A") {
            capacitance : 0.0017000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0300000000, 0.4100000000", \
                        "0.1200000000, 0.5600000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0400000000, 0.5200000000", \
                        "0.1500000000, 0.6800000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0200000000, 0.3300000000", \
                        "0.0900000000, 0.3900000000");
                }
                related_pin : "A";
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0250000000, 0.4400000000", \
                        "0.1000000000, 0.4700000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("case_rise_apart") {
        area : 3.7500000000;
        pin ("A") {
            capacitance : 0.0017000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0300000000, 0.4100000000", \
                        "0.1200000000, 0.5600000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1200000000");
                    values("0.0400000000, 0.5200000000", \
                        "0.1500000000, 0.6800000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0200000000, 0.3300000000", \
                        "0.0900000000, 0.3900000000");
                }
                related_pin : "A";
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0250000000, 0.4400000000", \
                        "0.1000000000, 0.4700000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("case_fall_transition_apart") {
        area : 3.7500000000;
        pin ("A") {
            capacitance : 0.0017000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0300000000, 0.4100000000", \
                        "0.1200000000, 0.5600000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0400000000, 0.5200000000", \
                        "0.1500000000, 0.6800000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.2000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0200000000, 0.3300000000", \
                        "0.0900000000, 0.3900000000");
                }
                related_pin : "A";
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0250000000, 0.4400000000", \
                        "0.1000000000, 0.4700000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
