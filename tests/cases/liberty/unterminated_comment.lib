/* A comment left open on line 4 */
library (broken) {
    time_unit : "1ns" ;
    /* never closed
    voltage_unit : "1V" ;
}
