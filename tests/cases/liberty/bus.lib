/*
 * Bus case library for the Liberty reader and writer.
 *
 * Permission is granted to use, copy, modify and distribute this file
 * for any purpose, provided that this notice is kept in every copy.
 */
/* The bus type is named by a hierarchical path */

library (bus_case) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit(1, pf);
    type ("div/u_div/QInv") {
        base_type : array;
        data_type : bit;
        bit_width : 2;
        bit_from : 1;
        bit_to : 0;
        downto : true;
    }

    cell (case_div) {
        area : 12.5;
        pin (CLK) {
            direction : input;
            capacitance : 0.0017;
        }
        bus (Q) {
            bus_type : div/u_div/QInv;
            direction : output;
        }
    }

}
