* zr_inv_4 at tt by hand: 65 ps input transition, 54 fF load, written apart from audit/balance.tcl

* models and cell
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25

* supply and a 108.333 ps full ramp (65 ps from 20 % to 80 %), up at 50 ps and down at 3 ns
Vdd supply 0 1.8
Va a 0 PWL(0 0 50p 0 158.333p 1.8 3n 1.8 3.108333n 0)
Xinv a 0 0 supply supply y zr_inv_4
Cy y 0 54f

.control
tran 0.5p 6n 0 0.5p
meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran fall_slew trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran rise_slew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
echo "RESULT delay_rise=$&rise_delay delay_fall=$&fall_delay slew_rise=$&rise_slew slew_fall=$&fall_slew"
.endc
.end
