/* One cell with one arc, for the reader and Verilog tests */
library (zora_test) {
    comment : "Verilog specify delays are the table entries at index_1 0.05 ns and index_2 0.04 pF" ;
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf) ;
    cell (zr_inv_4) {
        area : 12.512 ;
        pin (A) {
            direction : input ;
            capacitance : 0.0135 ;
        }
        pin (Y) {
            direction : output ;
            function : "!A" ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                cell_rise (delay_2_3) {
                    index_1 ("0.01, 0.05") ;
                    index_2 ("0.005, 0.02, 0.04") ;
                    values ("0.012, 0.021, 0.033", \
                        "0.018, 0.027, 0.041") ;
                }
                cell_fall (delay_2_3) {
                    index_1 ("0.01, 0.05") ;
                    index_2 ("0.005, 0.02, 0.04") ;
                    values ("0.013, 0.023, 0.036", \
                        "0.019, 0.029, 0.044") ;
                }
            }
        }
    }
}
