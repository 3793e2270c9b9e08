/* Hand-written library: cells with two clock pins, no clock pin, and a clock output. */
library ("two_clocks") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    cell ("two_clocks") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
        }
        pin ("CLK2") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
        }
        pin ("Q") {
            direction : "output";
        }
    }
    cell ("no_clock") {
        pin ("A") {
            direction : "input";
            clock : "false";
            capacitance : 0.002;
        }
    }
    cell ("clock_out_only") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("GCLK") {
            direction : "output";
            clock : "true";
        }
    }
    cell ("one_clock") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
        }
        pin ("GCLK") {
            direction : "output";
        }
    }
}
