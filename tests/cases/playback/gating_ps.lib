library ("gating_ps") {
    time_unit : "1ps";
    capacitive_load_unit(1.0000000000, "ff");
    lu_table_template ("delay_3") {
        variable_1 : "input_net_transition";
        index_1("1, 2, 3");
    }
    cell ("gate_two_arcs") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("GCLK") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                cell_rise ("delay_3") {
                    index_1("10, 400, 2000");
                    values("100, 200, 300");
                }
                fall_transition ("delay_3") {
                    index_1("10, 400, 2000");
                    values("100, 200, 300");
                }
            }
        }
    }
}
