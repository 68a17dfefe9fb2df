/* A values entry on line 9 is not a number */
library (broken) {
    cell (zr_inv_4) {
        pin (Y) {
            timing () {
                cell_rise (delay_2_3) {
                    index_1 ("0.01, 0.05") ;
                    index_2 ("0.005, 0.02, 0.04") ;
                    values ("0.012, 0.021, 0.033", "0.018, x, 0.041") ;
                }
            }
        }
    }
}
