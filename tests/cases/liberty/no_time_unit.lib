/* Hand-written library without time_unit. */
library ("no_time_unit") {
    capacitive_load_unit (1.0, "pf");
    cell ("buf") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
    }
}
