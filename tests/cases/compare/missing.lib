/* Cells short of a table or attribute, with garbled attributes and with zero energy, for the Liberty cross-check */
library (compare_missing) {
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf) ;
    cell (zr_inv_4) {
        area : 12.512 ;
        pin (A) {
            direction : input ;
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
            }
        }
    }
    cell (zr_buf_8) {
        area : 30.0288 ;
        cell_leakage_power : 3.07x ;
        pin (A) {
            direction : input ;
            capacitance : "n/a" ;
        }
        pin (X) {
            direction : output ;
            function : "A" ;
            timing () {
                related_pin : A ;
                cell_rise (delay_2_2) {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.08, 0.17", \
                            "0.09, 0.18") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                rise_power (energy_2_2) {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.05, 0.06", \
                            "0.06, 0.07") ;
                }
                fall_power (energy_2_2) {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.07, 0.08", \
                            "0.08, 0.0x9") ;
                }
            }
        }
    }
    cell (zr_clkbuf_16) {
        area : 50.048 ;
        pin (X) {
            direction : output ;
            function : "A" ;
            internal_power () {
                related_pin : "A" ;
                rise_power (energy_2_2) {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.0, 0.0", \
                            "0.0, 0.0") ;
                }
                fall_power (energy_2_2) {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.14, 0.15", \
                            "0.15, 0.16") ;
                }
            }
        }
    }
}
