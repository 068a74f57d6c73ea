/* Inverter of the project's own with two attribute names run into a line continuation */
library ("case_continued_name") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit\
        (1.0000000000, "pf");
    lu_table_template ("del_1_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }

    cell ("case_inv") {
        area : 3.5000000000;
        pin ("A") {
            capacitance : 0.0021500000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function\
                : "(!A)";
            timing () {
                cell_fall ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1800000000");
                    values("0.0140000000, 0.0450000000, 0.6100000000", \
                        "0.0310000000, 0.2270000000, 1.2010000000");
                }
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1800000000");
                    values("0.0200000000, 0.0720000000, 1.0380000000", \
                        "0.1830000000, 0.4310000000, 1.6960000000");
                }
                fall_transition ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1800000000");
                    values("0.0078000000, 0.0477000000, 0.8030000000", \
                        "0.1370000000, 0.2600000000, 0.9240000000");
                }
                related_pin : "A";
                rise_transition ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1800000000");
                    values("0.0145000000, 0.0876000000, 1.4680000000", \
                        "0.1520000000, 0.3280000000, 1.4980000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

}
