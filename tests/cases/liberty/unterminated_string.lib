/* A string left open on line 4 */
library (broken) {
    time_unit : "1ns" ;
    voltage_unit : "1V ;
}
