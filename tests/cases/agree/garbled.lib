library (agree_case) {
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    capacitive_load_unit (1, pf) ;
    cell (zr_test) {
        pin (Y) {
            direction : output ;
            timing () {
                related_pin : "A"
            }
        }
    }
}
