/* ------------------------------------------------------------------
 * derate_window_aged.lib  aged delays of the derate_window_fresh.lib cell
 * ------------------------------------------------------------------
 * Ratios to the fresh file of cell_fall (a rising input), by slew row
 * and load column: 1.07 1.04 1.03, then 1.06 1.04 1.10, then 2.5 1.2
 * 1.03. Of cell_rise (a falling input): 1.02 in the first two rows,
 * 1.03 in the last.
 */
library ("hedrift_test_window_aged") {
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
                    values ("0.0255, 0.0459, 0.2142", \
                            "0.0357, 0.0561, 0.2244", \
                            "0.0618, 0.0824, 0.2575");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0214, 0.0416, 0.2060", \
                            "0.0318, 0.0520, 0.2310", \
                            "0.0200, 0.0360, 0.1957");
                }
            }
        }
    }
}
