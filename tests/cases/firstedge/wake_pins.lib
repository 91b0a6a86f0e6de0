/* case of the first-edge bench: recovery_rising groups on CLK of SLEEP (fall_constraint 0 ns) and SLEEPB (rise_constraint 0 ns), as the views write them */
library (recovery_case) {
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    cell (mistack_dff_1) {
        pin (D) {
            direction : input ;
        }
    }
    cell (mistack_dff_ds_1) {
        pin (D) {
            direction : input ;
            timing () {
                related_pin : "CLK" ;
                timing_type : setup_rising ;
                fall_constraint (constraint_3x3) {
                    values ( \
                        "0.9, 1.0, 1.6", \
                        "0.5, 0.6, 1.6", \
                        "0.3, 0.5, 0.7" \
                    ) ;
                }
            }
        }
        pin (SLEEP) {
            direction : input ;
            capacitance : 0.0014 ;
            timing () {
                related_pin : "CLK" ;
                timing_type : recovery_rising ;
                fall_constraint (scalar) {
                    values ( "0" ) ;
                }
            }
        }
        pin (SLEEPB) {
            direction : input ;
            capacitance : 0.002 ;
            timing () {
                related_pin : "CLK" ;
                timing_type : recovery_rising ;
                rise_constraint (scalar) {
                    values ( "0" ) ;
                }
            }
        }
    }
}
