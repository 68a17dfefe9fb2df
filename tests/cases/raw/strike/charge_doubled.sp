* set_strike_n1_0: the n1 case with its first run at twice its planned charge

.param vdd=1.8
.param charge_fc = 0

* supply, held input and the chain's nodes that the strike leaves alone
Vpwr vpwr 0 DC {vdd}
Vin in 0 DC 0
Vn0 n0 0 DC {vdd}
Vn2 n2 0 DC {vdd}
Vn3 n3 0 DC 0

* n1 takes a 100 ps triangle through 1 kOhm, 50 fC for each volt of its peak
Vn1 n1 0 PWL(0 0 100p 0 150p {charge_fc / 50} 200p 0)
Vsense n1 strike 0
Rsense strike 0 1k

* n4 falls through half the supply where n1 passes 1.1 V, so charges above 55 fC upset it,
* for 100 - 5500 / Q ps: 38.889 at 90, 54.167 at 120, 31.25 at 80 and 8.333 at 60 fC
Bn4 n4 0 V = {vdd} / 2 * (1 - tanh((v(n1) - 1.1) / 0.05))

.control
* 30 fC planned, run at 60 fC
alterparam charge_fc = 60
reset
tran 1p 0.4n 0 1p
write strike_q030.raw v(in) v(n4) v(vpwr) v(n1) i(vsense)
let half = v(vpwr)[0] / 2
meas tran extreme_q030 min v(n4)
if extreme_q030 < half
  meas tran away_q030 when v(n4)=$&half fall=1
  meas tran back_q030 when v(n4)=$&half rise=1
  let width_q030_ps = (back_q030 - away_q030) * 1e12
  let masked_q030 = 0
else
  let width_q030_ps = 0
  let masked_q030 = 1
end
print width_q030_ps masked_q030
* 90 fC
alterparam charge_fc = 90
reset
tran 1p 0.4n 0 1p
write strike_q090.raw v(in) v(n4) v(vpwr) v(n1) i(vsense)
let half = v(vpwr)[0] / 2
meas tran extreme_q090 min v(n4)
if extreme_q090 < half
  meas tran away_q090 when v(n4)=$&half fall=1
  meas tran back_q090 when v(n4)=$&half rise=1
  let width_q090_ps = (back_q090 - away_q090) * 1e12
  let masked_q090 = 0
else
  let width_q090_ps = 0
  let masked_q090 = 1
end
print width_q090_ps masked_q090
* 120 fC
alterparam charge_fc = 120
reset
tran 1p 0.4n 0 1p
write strike_q120.raw v(in) v(n4) v(vpwr) v(n1) i(vsense)
let half = v(vpwr)[0] / 2
meas tran extreme_q120 min v(n4)
if extreme_q120 < half
  meas tran away_q120 when v(n4)=$&half fall=1
  meas tran back_q120 when v(n4)=$&half rise=1
  let width_q120_ps = (back_q120 - away_q120) * 1e12
  let masked_q120 = 0
else
  let width_q120_ps = 0
  let masked_q120 = 1
end
print width_q120_ps masked_q120
* critical charge from 0 to 160 fC in 4 steps
set low = 0
set high = 160
* step 1
let charge_b01_fc = ($low + $high) / 2
print charge_b01_fc
set middle = "$&charge_b01_fc"
alterparam charge_fc = $&charge_b01_fc
reset
tran 1p 0.4n 0 1p
write bisect_b01.raw v(in) v(n4) v(vpwr) v(n1) i(vsense)
let half = v(vpwr)[0] / 2
meas tran extreme_b01 min v(n4)
if extreme_b01 < half
  meas tran away_b01 when v(n4)=$&half fall=1
  meas tran back_b01 when v(n4)=$&half rise=1
  let width_b01_ps = (back_b01 - away_b01) * 1e12
  let masked_b01 = 0
else
  let width_b01_ps = 0
  let masked_b01 = 1
end
print width_b01_ps masked_b01
if masked_b01
  set low = "$middle"
else
  set high = "$middle"
end
* step 2
let charge_b02_fc = ($low + $high) / 2
print charge_b02_fc
set middle = "$&charge_b02_fc"
alterparam charge_fc = $&charge_b02_fc
reset
tran 1p 0.4n 0 1p
write bisect_b02.raw v(in) v(n4) v(vpwr) v(n1) i(vsense)
let half = v(vpwr)[0] / 2
meas tran extreme_b02 min v(n4)
if extreme_b02 < half
  meas tran away_b02 when v(n4)=$&half fall=1
  meas tran back_b02 when v(n4)=$&half rise=1
  let width_b02_ps = (back_b02 - away_b02) * 1e12
  let masked_b02 = 0
else
  let width_b02_ps = 0
  let masked_b02 = 1
end
print width_b02_ps masked_b02
if masked_b02
  set low = "$middle"
else
  set high = "$middle"
end
* step 3
let charge_b03_fc = ($low + $high) / 2
print charge_b03_fc
set middle = "$&charge_b03_fc"
alterparam charge_fc = $&charge_b03_fc
reset
tran 1p 0.4n 0 1p
write bisect_b03.raw v(in) v(n4) v(vpwr) v(n1) i(vsense)
let half = v(vpwr)[0] / 2
meas tran extreme_b03 min v(n4)
if extreme_b03 < half
  meas tran away_b03 when v(n4)=$&half fall=1
  meas tran back_b03 when v(n4)=$&half rise=1
  let width_b03_ps = (back_b03 - away_b03) * 1e12
  let masked_b03 = 0
else
  let width_b03_ps = 0
  let masked_b03 = 1
end
print width_b03_ps masked_b03
if masked_b03
  set low = "$middle"
else
  set high = "$middle"
end
* step 4
let charge_b04_fc = ($low + $high) / 2
print charge_b04_fc
set middle = "$&charge_b04_fc"
alterparam charge_fc = $&charge_b04_fc
reset
tran 1p 0.4n 0 1p
write bisect_b04.raw v(in) v(n4) v(vpwr) v(n1) i(vsense)
let half = v(vpwr)[0] / 2
meas tran extreme_b04 min v(n4)
if extreme_b04 < half
  meas tran away_b04 when v(n4)=$&half fall=1
  meas tran back_b04 when v(n4)=$&half rise=1
  let width_b04_ps = (back_b04 - away_b04) * 1e12
  let masked_b04 = 0
else
  let width_b04_ps = 0
  let masked_b04 = 1
end
print width_b04_ps masked_b04
if masked_b04
  set low = "$middle"
else
  set high = "$middle"
end
let qcrit_fc = $high
let qcrit_low_fc = $low
print qcrit_fc qcrit_low_fc
* 1.5 times the critical charge
let charge_x1p5_fc = 1.5 * $high
print charge_x1p5_fc
alterparam charge_fc = $&charge_x1p5_fc
reset
tran 1p 0.4n 0 1p
write past_x1p5.raw v(in) v(n4) v(vpwr) v(n1) i(vsense)
let half = v(vpwr)[0] / 2
meas tran extreme_x1p5 min v(n4)
if extreme_x1p5 < half
  meas tran away_x1p5 when v(n4)=$&half fall=1
  meas tran back_x1p5 when v(n4)=$&half rise=1
  let width_x1p5_ps = (back_x1p5 - away_x1p5) * 1e12
  let masked_x1p5 = 0
else
  let width_x1p5_ps = 0
  let masked_x1p5 = 1
end
print width_x1p5_ps masked_x1p5
* 2 times the critical charge
let charge_x2_fc = 2 * $high
print charge_x2_fc
alterparam charge_fc = $&charge_x2_fc
reset
tran 1p 0.4n 0 1p
write past_x2.raw v(in) v(n4) v(vpwr) v(n1) i(vsense)
let half = v(vpwr)[0] / 2
meas tran extreme_x2 min v(n4)
if extreme_x2 < half
  meas tran away_x2 when v(n4)=$&half fall=1
  meas tran back_x2 when v(n4)=$&half rise=1
  let width_x2_ps = (back_x2 - away_x2) * 1e12
  let masked_x2 = 0
else
  let width_x2_ps = 0
  let masked_x2 = 1
end
print width_x2_ps masked_x2
.endc
.end
