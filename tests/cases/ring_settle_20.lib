/* ------------------------------------------------------------------
 * ring_settle_20.lib  linear slews that settle in twenty rounds
 * ------------------------------------------------------------------
 * Output slew is 0.0045 + 0.955 x input slew for either edge at any
 * load, so a ring's slews approach 0.1 ns by a factor 0.955 a stage.
 */
library ("hedrift_test_settle_20") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("table_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.5");
        index_2 ("0.001, 0.1");
    }

    cell ("sky130_fd_sc_hd__clkinv_8") {
        area : 16.2656;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("table_2x2") {
                    values ("0.021, 0.12", \
                            "0.07, 0.169");
                }
                cell_fall ("table_2x2") {
                    values ("0.018, 0.1", \
                            "0.06, 0.142");
                }
                rise_transition ("table_2x2") {
                    values ("0.01405, 0.01405", \
                            "0.482, 0.482");
                }
                fall_transition ("table_2x2") {
                    values ("0.01405, 0.01405", \
                            "0.482, 0.482");
                }
            }
        }
    }
}
