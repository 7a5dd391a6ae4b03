/* Test input for the Liberty reader: one non-unate pin with a timing
   group per side state. Table values are arbitrary. */
library ("hedrift_test_when") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("delay_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01, 0.1");
    }

    cell ("sky130_fd_sc_hd__xnor2_1") {
        area : 8.7584;
        cell_leakage_power : 0.004;
        leakage_power () {
            value : 0.003;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.005;
            when : "A&B";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0085;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0081;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A^B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "!B";
                sdf_cond : "B == 1'b0";
                cell_rise ("delay_2_3") {
                    values ("0.02, 0.03, 0.10", \
                            "0.04, 0.05, 0.12");
                }
                cell_fall ("delay_2_3") {
                    values ("0.01, 0.02, 0.09", \
                            "0.03, 0.04, 0.11");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "B";
                sdf_cond : "B == 1'b1";
                cell_rise ("delay_2_3") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.06, 0.08", \
                            "0.07, 0.09");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise (scalar) {
                    values ("0.05");
                }
            }
        }
    }
}
