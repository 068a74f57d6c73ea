/* Library of the project's own with unequal trip points and a derate of 0.5.
 * The driver waveform is a straight ramp whose 10 % to 90 % time, divided by
 * the derate, is the table slew: the full ramp is 0.625 times the slew. */
library ("case_thresholds") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v20";
    operating_conditions ("tt_025C_1v20") {
        voltage : 1.2000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.1000000000, 1.0000000000");
        index_2("0.0000000000, 1.0000000000");
        driver_waveform_name : "case_ramp";
        values("0.0000000000, 0.0625000000", \
            "0.0000000000, 0.6250000000");
    }
    voltage_map("VPWR", 1.2000000000);
    voltage_map("VGND", 0.0000000000);
    input_threshold_pct_rise : 40.000000000;
    input_threshold_pct_fall : 60.000000000;
    output_threshold_pct_rise : 45.000000000;
    output_threshold_pct_fall : 55.000000000;
    slew_lower_threshold_pct_rise : 10.000000000;
    slew_upper_threshold_pct_rise : 90.000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_upper_threshold_pct_fall : 90.000000000;
    slew_derate_from_library : 0.5000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.2000000000;

    cell ("case_rc") {
        area : 1.0000000000;
        pin ("A") {
            capacitance : 0.0010000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0100000000, 0.0500000000", \
                        "0.0400000000, 0.1000000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0100000000, 0.0500000000", \
                        "0.0400000000, 0.1000000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0400000000, 0.4000000000", \
                        "0.2000000000, 0.5000000000");
                }
                related_pin : "A";
                rise_transition ("del_1_2_2") {
                    index_1("0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0400000000, 0.4000000000", \
                        "0.2000000000, 0.5000000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
