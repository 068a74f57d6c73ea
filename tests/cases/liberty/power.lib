/* Cell of the project's own with power groups, for the corner writer */
library ("case_power") {
    cell ("case_nand2") {
        area : 3.7536000000;
        cell_footprint : "nand2";
        cell_leakage_power : 0.0017101330;
        leakage_power () {
            value : 0.0012300000;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0021900000;
            when : "A&B";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0023900000;
            direction : "input";
            fall_capacitance : 0.0022700000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    values("0.0031000000, 0.0029000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    values("-0.0028000000, -0.0026000000");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            rise_capacitance : 0.0025100000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            internal_power () {
                related_pin : "A";
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0040000000, 0.0041000000", \
                        "0.0052000000, 0.0053000000");
                }
            }
            max_capacitance : 0.0700000000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }
}
