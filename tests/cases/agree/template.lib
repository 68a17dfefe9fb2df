library (agree_case) {
    time_unit : "@TIME_UNIT@" ;
    voltage_unit : "1V" ;
    capacitive_load_unit (1, pf) ;
    cell (@CELL@) {
        pin (A) {
            direction : input ;
        }
        pin (Y) {
            direction : output ;
            function : "!A" ;
            timing () {
                related_pin : "A" ;
@TIMING@
            }
            internal_power () {
                related_pin : "A" ;
@POWER@
            }
        }
    }
}
