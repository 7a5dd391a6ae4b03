/* ------------------------------------------------------------------
 * derate_window_fresh.lib  fresh delays of a cell on a 3 by 3 grid
 * ------------------------------------------------------------------
 * Table values are arbitrary. Slews 0.01, 0.1 and 1.0 ns, loads 0.001,
 * 0.01 and 0.1 pF.
 */
library ("hedrift_test_window") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("win") {
        area : 1;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.025, 0.045, 0.210", \
                            "0.035, 0.055, 0.220", \
                            "0.060, 0.080, 0.250");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.020, 0.040, 0.200", \
                            "0.030, 0.050, 0.210", \
                            "0.008, 0.030, 0.190");
                }
            }
        }
    }
}
