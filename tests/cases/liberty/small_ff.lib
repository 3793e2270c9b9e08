/* Hand-written library in femtofarads and picoseconds, to check unit scaling. */
library (small_ff) {
    time_unit : "10ps" ;
    capacitive_load_unit (1.0, ff) ;
    input_threshold_pct_rise : 40 ;
    input_threshold_pct_fall : 60 ;
    output_threshold_pct_rise : 45 ;
    output_threshold_pct_fall : 55 ;
    slew_lower_threshold_pct_rise : 10 ;
    slew_lower_threshold_pct_fall : 10 ;
    slew_upper_threshold_pct_rise : 90 ;
    slew_upper_threshold_pct_fall : 90 ;
    slew_derate_from_library : 0.5 ;
    cell (latch_a) {
        pin (D) {
            direction : input ;
            capacitance : 1.5 ;
            rise_capacitance : 1.6 ;
            fall_capacitance : 1.4 ;
        }
        pin (EN) {
            direction : input ;
            clock : true ;
            capacitance : 2.25 ;
            max_transition : 150 ;
        }
        pin (Q) {
            direction : output ;
            max_capacitance : 120 ;
        }
    }
    cell ("flop_b") {
        pin ("CK") {
            direction : "input";
            clock : "true";
            capacitance : 3.0;
        }
        pin ("Q", "QN") {
            direction : "output";
        }
    }
}
