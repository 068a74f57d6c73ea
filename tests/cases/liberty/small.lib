/* Small Liberty case with its own numbers, laid out like the kit files */
library ("case_tt_025C_1v80") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    wire_load("Small") {
      capacitance : 1.42e-05;
      fanout_length( 1, 23.2746);
    }
    default_wire_load_mode : top;
    lu_table_template ("del_1_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    // corners of this table all differ, so a swapped axis shows
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.1000000000, 0.3000000000, 1.0000000000");
        index_2("0.0000000000, 0.3000000000, 0.7000000000, 1.0000000000");
        driver_waveform_name : "case_wave";
        values("0.0000000000, 0.0200000000, 0.0600000000, 0.1100000000", \
            "0.0100000000, 0.0800000000, 0.2200000000, 0.3700000000", \
            "0.0200000000, 0.3000000000, 0.8000000000, 1.3000000000");
    }
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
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
    slew_upper_threshold_pct_rise :  80.00000000

    cell ("case_inv") {
        area : 3.5000000000;
        pin ("A") {
            capacitance : 0.0021500000;
            direction : "input";
            fall_capacitance : 0.0020800000;
            rise_capacitance : 0.0022200000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1500000000;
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

    cell ("case_and2") {
        area : 6.2560000000;
        pin ("A") {
            capacitance : 0.0015000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0016000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
            timing () {
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1800000000");
                    values("0.0500000000, 0.0900000000, 1.1000000000", \
                        "0.2100000000, 0.4800000000, 1.7500000000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                when : "A";
            }
        }
    }

}
