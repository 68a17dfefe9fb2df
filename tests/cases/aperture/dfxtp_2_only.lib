/* Small Liberty with one flip-flop, written by hand; constraints in ns */
library ("small_kit") {
    time_unit : "1ns" ;
    cell ("sky130_fd_sc_hd__dfxtp_2") {
        area : 21.27 ;
        pin ("D") {
            direction : "input" ;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000") ;
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000") ;
                    values ("-0.0450000000, -0.2500000000, -0.5100000000", \
                        "-0.0800000000, -0.2900000000, -0.5500000000", \
                        "-0.1200000000, -0.3300000000, -0.6000000000") ;
                }
                related_pin : "CLK" ;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000") ;
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000") ;
                    values ("-0.0300000000, -0.1400000000, -0.2100000000", \
                        "-0.0600000000, -0.1700000000, -0.2400000000", \
                        "-0.0900000000, -0.2000000000, -0.2700000000") ;
                }
                timing_type : "hold_rising" ;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000") ;
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000") ;
                    values ("0.0985000000, 0.3150000000, 0.6180000000", \
                        "0.1400000000, 0.3600000000, 0.6600000000", \
                        "0.2100000000, 0.4300000000, 0.7300000000") ;
                }
                related_pin : "CLK" ;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000") ;
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000") ;
                    values ("0.0475000000, 0.1620000000, 0.2410000000", \
                        "0.0900000000, 0.2000000000, 0.2800000000", \
                        "0.1500000000, 0.2600000000, 0.3400000000") ;
                }
                timing_type : "setup_rising" ;
            }
        }
        pin ("CLK") {
            direction : "input" ;
            clock : "true" ;
        }
    }
}
