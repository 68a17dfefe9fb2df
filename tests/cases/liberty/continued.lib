/* A bad attribute on line 12, after a values row continued with a backslash */
library (broken) {
    cell (zr_inv_4) {
        pin (Y) {
            timing () {
                cell_rise (delay_2_3) {
                    index_1 ("0.01, 0.05") ;
                    index_2 ("0.005, 0.02, 0.04") ;
                    values ("0.012, 0.021, 0.033", \
                        "0.018, 0.027, 0.041") ;
                }
                timing_sense negative_unate ;
            }
        }
    }
}
