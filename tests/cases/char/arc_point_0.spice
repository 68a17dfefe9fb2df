* trimmed copy of build/char/zr_inv_4/zr_inv_4_tt_A_Y_0_1_0.spice, point 0
* point 0, 0.01 ns, 0.0005 pF
alter cload 5e-16
alter @vin[pulse] = [ 0.0 1.8 0.02n 0.0166667n 0.0166667n 1000n 2000n ]
delete all
stop when v(a) > 1.79982 when v(y) < 0.00018
tran 0.0001n 2.06133n 0 0.0005n
let last1 = time[length(time) - 1]
let left1 = abs(v(y)[length(time) - 1] - 0)
let rest1 = i(vpwr)[0]
meas tran delay1 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran slew1 trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran supply1 integ i(vpwr) from=0.02n to=$&last1
meas tran input1 integ i(vin) from=0.02n to=$&last1
set edge1 = "delay1=$&delay1 slew1=$&slew1 supply1=$&supply1 input1=$&input1 rest1=$&rest1 left1=$&left1 last1=$&last1"
alter @vin[pulse] = [ 1.8 0.0 0.02n 0.0166667n 0.0166667n 1000n 2000n ]
delete all
stop when v(a) < 0.00018 when v(y) > 1.79982
tran 0.0001n 2.06133n 0 0.0005n
let last2 = time[length(time) - 1]
let left2 = abs(v(y)[length(time) - 1] - 1.8)
let rest2 = i(vpwr)[0]
meas tran delay2 trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran slew2 trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
meas tran supply2 integ i(vpwr) from=0.02n to=$&last2
meas tran input2 integ i(vin) from=0.02n to=$&last2
set edge2 = "delay2=$&delay2 slew2=$&slew2 supply2=$&supply2 input2=$&input2 rest2=$&rest2 left2=$&left2 last2=$&last2"
echo "RESULT point=0 $edge1 $edge2"
