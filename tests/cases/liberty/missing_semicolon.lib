/* No ';' after the time unit on line 3, found at line 4 */
library (broken) {
    time_unit : "1ns"
    voltage_unit : "1V" ;
}
