library ("gating_ns") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("delay_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("load_first_2_2") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("constraint_2") {
        variable_1 : "related_pin_transition";
        index_1("1, 2");
    }
    cell ("gate_two_arcs") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0018;
        }
        pin ("GATE") {
            direction : "input";
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2") {
                    index_1("0.02, 0.75");
                    values("0.1, 0.2");
                }
            }
        }
        pin ("GCLK") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
                cell_rise ("delay_2_2") {
                    index_1("0.01, 0.1, 1.5");
                    index_2("0.001, 0.1");
                    values("0.1, 0.2", "0.2, 0.3", "0.3, 0.4");
                }
                rise_transition ("delay_2_2") {
                    index_1("0.01, 0.1, 1.5");
                    index_2("0.001, 0.1");
                    values("0.1, 0.2", "0.2, 0.3", "0.3, 0.4");
                }
                cell_fall ("delay_2_2") {
                    index_1("0.01, 0.2, 1.5");
                    index_2("0.001, 0.1");
                    values("0.1, 0.2", "0.2, 0.3", "0.3, 0.4");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "combinational";
                cell_rise ("delay_2_2") {
                    index_1("0.03, 0.7, 3.0");
                    index_2("0.001, 0.1");
                    values("0.1, 0.2", "0.2, 0.3", "0.3, 0.4");
                }
            }
        }
    }
    cell ("gate_load_first") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("GCLK") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                cell_rise ("load_first_2_2") {
                    index_1("0.001, 0.1");
                    index_2("0.01, 1.5");
                    values("0.1, 0.2", "0.2, 0.3");
                }
            }
        }
    }
    cell ("gate_no_clock_arc") {
        pin ("GATE") {
            direction : "input";
        }
        pin ("GCLK") {
            direction : "output";
            timing () {
                related_pin : "GATE";
                cell_rise ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.1");
                    values("0.1, 0.2", "0.2, 0.3");
                }
            }
        }
    }
    cell ("gate_garbled_index") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("GCLK") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                cell_rise ("delay_2_2") {
                    index_1("0.01, fast, 1.5");
                    index_2("0.001, 0.1");
                    values("0.1, 0.2", "0.2, 0.3", "0.3, 0.4");
                }
            }
        }
    }
}
