/* ------------------------------------------------------------------
 * derate_aged.lib  aged delays of the derate_fresh.lib cells
 * ------------------------------------------------------------------
 * Ratios to the fresh file: inv 1.25 for a rising input and 1.15 for a
 * falling one, buf 1.3 and 1.2, xor2 1.5 and 1.4, pair 1.3 (arc A) and
 * 1.1 (arc B), floor 1.2 at the 5.0 ps point and 1.05.
 */
library ("hedrift_test_derate_aged") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("inv") {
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
                    index_1 ("0.01, 0.1");
                    index_2 ("0.01, 0.1");
                    values ("0.110, 0.230", \
                            "0.160, 0.280");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.01, 0.1");
                    values ("0.100, 0.176", \
                            "0.132, 0.210");
                }
            }
        }
    }
    cell ("buf") {
        area : 1;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.01, 0.1");
                    values ("0.130, 0.220", \
                            "0.165, 0.260");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.01, 0.1");
                    values ("0.105, 0.210", \
                            "0.180, 0.2625");
                }
            }
        }
    }
    cell ("xor2") {
        area : 1;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "A^B";
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.01, 0.1");
                    values ("0.120, 0.200", \
                            "0.150, 0.250");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.01, 0.1");
                    values ("0.100, 0.200", \
                            "0.150, 0.350");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.01, 0.1");
                    values ("0.150, 0.200", \
                            "0.150, 0.250");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.01, 0.1");
                    values ("0.101, 0.200", \
                            "0.150, 0.250");
                }
            }
        }
    }
    cell ("pair") {
        area : 1;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.01, 0.1");
                    values ("0.105, 0.200", \
                            "0.150, 0.250");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.01, 0.1");
                    values ("0.100, 0.200", \
                            "0.150, 0.325");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.01, 0.1");
                    values ("0.100, 0.200", \
                            "0.165, 0.250");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.01, 0.1");
                    values ("0.120, 0.200", \
                            "0.150, 0.250");
                }
            }
        }
    }
    cell ("floor") {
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
                    index_1 ("1.5");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
                    values ("0.315, 0.3255, 0.336, 0.3465, 0.357");
                }
                cell_fall ("delay_template") {
                    index_1 ("1.5");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
                    values ("-0.0400, 0.0060, 0.0090, 0.0060, 0.0056");
                }
            }
        }
    }
}
