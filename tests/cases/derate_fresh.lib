/* ------------------------------------------------------------------
 * derate_fresh.lib  fresh delays of made-up cells
 * ------------------------------------------------------------------
 * Table values are arbitrary. floor holds one row of negative and
 * near-zero delays at a 1.5 ns slew.
 */
library ("hedrift_test_derate") {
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
                    values ("0.100, 0.200", \
                            "0.150, 0.250");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.01, 0.1");
                    values ("0.080, 0.160", \
                            "0.120, 0.200");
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
                    values ("0.100, 0.200", \
                            "0.150, 0.250");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.01, 0.1");
                    values ("0.100, 0.200", \
                            "0.150, 0.250");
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
                    values ("0.100, 0.200", \
                            "0.150, 0.250");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.01, 0.1");
                    values ("0.100, 0.200", \
                            "0.150, 0.250");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.01, 0.1");
                    values ("0.100, 0.200", \
                            "0.150, 0.250");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.01, 0.1");
                    values ("0.100, 0.200", \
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
                    values ("0.100, 0.200", \
                            "0.150, 0.250");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.01, 0.1");
                    values ("0.100, 0.200", \
                            "0.150, 0.250");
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
                            "0.150, 0.250");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.01, 0.1");
                    values ("0.100, 0.200", \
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
                    values ("0.300, 0.310, 0.320, 0.330, 0.340");
                }
                cell_fall ("delay_template") {
                    index_1 ("1.5");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
                    values ("-0.0456, 0.0023, 0.0049, 0.0050, 0.0051");
                }
            }
        }
    }
}
