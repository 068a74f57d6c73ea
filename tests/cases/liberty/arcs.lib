/* Comparison case: two arcs on one pin, state-dependent, with a current vector */
library ("case_arcs") {
    define(def_sim_opt,library,string);
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    output_current_template ("ccs_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        variable_3 : "time";
    }

    cell ("case_mux") {
        area : 8.7500000000;
        pin ("A") {
            capacitance : 0.0017000000;
            direction : "input";
        }
        pin ("S") {
            capacitance : 0.0034000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(A&!S) | (!A&S)";
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0310000000, 0.8420000000", \
                        "0.1960000000, 1.1730000000");
                }
                output_current_rise () {
                    vector ("ccs_template") {
                        index_1("0.0100000000");
                        index_2("0.0005000000");
                        index_3("0.0200000000, 0.0250000000, 0.0310000000");
                        reference_time : 0.0100000000;
                        values("0.0001200000, 0.0003700000, 0.0000900000");
                    }
                    vector ("ccs_template") {
                        index_1("1.5000000000");
                        index_2("0.0005000000");
                        index_3("0.7100000000, 0.7500000000, 0.8200000000");
                        reference_time : 0.7500000000;
                        values("0.0000400000, 0.0001900000, 0.0000200000");
                    }
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!S";
            }
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0520000000, 0.9030000000", \
                        "0.2440000000, 1.2660000000");
                }
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                when : "A";
            }
        }
    }

    cell ("case_buf") {
        area : 3.7500000000;
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0440000000, 0.2920000000", \
                        "0.1170000000, 0.4050000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
            }
        }
    }

}
