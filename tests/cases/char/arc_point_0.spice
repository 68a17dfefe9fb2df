* trimmed copy of build/char/zr_inv_4/zr_inv_4_tt_A_Y_0_1_0.spice, point 0
* point 0, 0.01 ns, 0.0005 pF
alter cload 5e-16
alter @vin[pulse] = [ 0 1.8 0.02n 0.0166667n 0.0166667n 0.320667n 1000n ]
tran 0.0001n 0.69804n 0 0.0005n
meas tran delay1 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran slew1 trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran supply1 integ i(vpwr) from=0.02n to=0.357333n
meas tran input1 integ i(vin) from=0.02n to=0.357333n
meas tran leak1 avg i(vpwr) from=0.3236n to=0.357333n
meas tran end1 find v(y) at=0.357333n
meas tran delay2 trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran slew2 trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
meas tran supply2 integ i(vpwr) from=0.357333n to=0.694667n
meas tran input2 integ i(vin) from=0.357333n to=0.694667n
meas tran leak2 avg i(vpwr) from=0.660933n to=0.694667n
meas tran end2 find v(y) at=0.694667n
echo "RESULT point=0 delay1=$&delay1 slew1=$&slew1 supply1=$&supply1 input1=$&input1 leak1=$&leak1 end1=$&end1 delay2=$&delay2 slew2=$&slew2 supply2=$&supply2 input2=$&input2 leak2=$&leak2 end2=$&end2"
