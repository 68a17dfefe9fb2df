/* Tables of three cells on 2 by 2 points, for the Liberty cross-check */
library (compare_test) {
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf) ;
    cell (zr_inv_4) {
        area : 12.512 ;
        cell_leakage_power : 1.2887 ;
        pin (A) {
            direction : input ;
            capacitance : 0.0135 ;
            rise_capacitance : 0.0134 ;
            fall_capacitance : 0.0136 ;
        }
        pin (Y) {
            direction : output ;
            function : "!A" ;
            timing () {
                related_pin : A ;
                cell_rise (delay_2_2) {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.02, 0.11", \
                            "0.03, 0.12") ;
                }
                cell_fall (delay_2_2) {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.025, 0.115", \
                            "0.035, 0.125") ;
                }
                rise_transition (delay_2_2) {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.015, 0.095", \
                            "0.025, 0.105") ;
                }
                fall_transition (delay_2_2) {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.0132, 0.0932", \
                            "0.0232, 0.1032") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                rise_power (energy_2_2) {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.030, 0.040", \
                            "0.040, 0.050") ;
                }
                fall_power (energy_2_2) {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("-0.012, -0.010", \
                            "-0.010, -0.008") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        area : 6.256 ;
        pin ("A") {
            direction : "input";
            capacitance : 0.0090000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0100000000, 0.1000000000");
                    values("0.0400000000, 0.2200000000", \
                           "0.0600000000, 0.2400000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0100000000, 0.1000000000");
                    values("0.0200000000, 0.1100000000", \
                           "0.0300000000, 0.1200000000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_8") {
        area : 15.0144 ;
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0100000000, 0.1000000000");
                    values("0.0800000000, 0.1700000000", \
                           "0.0900000000, 0.1800000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0100000000, 0.1000000000");
                    values("0.1000000000, 0.1900000000", \
                           "0.1100000000, 0.2000000000");
                }
            }
        }
    }
}
