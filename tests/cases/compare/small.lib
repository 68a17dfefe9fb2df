/* Delay tables of three cells on 2 by 2 points, for the Liberty cross-check */
library (compare_test) {
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf) ;
    cell (zr_inv_4) {
        area : 12.512 ;
        pin (A) {
            direction : input ;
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
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        area : 6.256 ;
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
