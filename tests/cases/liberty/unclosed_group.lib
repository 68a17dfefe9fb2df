/* The library group is not closed; the last token is on line 6 */
library (broken) {
    time_unit : "1ns" ;
    cell (zr_inv_4) {
        area : 12.512 ;
    }
