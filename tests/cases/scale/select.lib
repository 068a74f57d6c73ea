/* Select input with two timing groups on one arc, as in the kit's mux2i */
library ("case_select") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_1_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1");
        index_2("1, 2");
    }

    cell ("case_mux2i") {
        pin ("A0") {
            direction : "input";
        }
        pin ("S") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S)";
            timing () {
                cell_rise ("del_1_1_2") {
                    index_1("0.0100000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.0300000000, 0.0350000000");
                }
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_1_2") {
                    index_1("0.0100000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.0400000000, 0.0450000000");
                }
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

}
