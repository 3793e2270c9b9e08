/* Hand-written library: one good cell, then cells each garbled in one place.
   Each garbled line carries a GARBLE marker comment the tests look for. */
library ("cells_garbled") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    cell ("good") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
        }
    }
    cell ("cap_not_a_number") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.00x2; /* GARBLE cap_not_a_number */
        }
    }
    cell ("transition_not_a_number") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
            max_transition : 1.5ns; /* GARBLE transition_not_a_number */
        }
    }
    cell ("transition_negative") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
            max_transition : -1.5; /* GARBLE transition_negative */
        }
    }
    cell ("clock_not_boolean") {
        pin ("CLK") {
            direction : "input";
            clock : "maybe"; /* GARBLE clock_not_boolean */
        }
    }
    cell ("bad_direction") {
        pin ("CLK") {
            direction : "sideways"; /* GARBLE bad_direction */
            clock : "true";
        }
    }
    cell ("no_semicolon") {
        pin ("CLK") {
            direction : "input"
            clock : "true"; /* GARBLE no_semicolon */
        }
    }
    cell ("bad_group_head") {
        pin ("CLK" { /* GARBLE bad_group_head */
            direction : "input";
            clock : "true";
        }
    }
    cell ("twice") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
            rise_capacitance : 0.002;
            rise_capacitance : 0.003; /* GARBLE twice */
        }
    }
    cell ("unclosed_mid") {
        pin ("CLK") { /* GARBLE unclosed_mid: neither the pin nor the cell is closed */
            direction : "input";
            clock : "true";

    cell ("after_unclosed") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
    }
    cell ("unclosed_at_end") {
        pin ("CLK") { /* GARBLE unclosed_at_end */
            direction : "input";
            clock : "true";
