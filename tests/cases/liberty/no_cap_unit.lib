/* Hand-written library without capacitive_load_unit. */
library ("no_cap_unit") {
    time_unit : "1ns";
    cell ("buf") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
    }
}
