* set_noise: the three widths with every 100 ps pulse 1 ps wider than asked

.param vdd=1.8

* supply and input
Vpwr vpwr 0 DC {vdd}
Vin in 0 PULSE(0 0 0.1n 5p 5p 5p 10n)

* n0 inverts the input, and n4 falls where the input through a 40 ps RC passes half the supply:
* the 20 ps pulse does not reach n4 at full height, the 40 ps one reaches it from about 0.79 of the
* supply and the 100 ps one from about 0.55, so three steps from 0 to 1 end on 0.875 and 0.625
Bn0 n0 0 V = {vdd} - v(in)
Rfilter in filtered 1k
Cfilter filtered 0 40f
Bn4 n4 0 V = {vdd} / 2 * (1 - tanh((v(filtered) - {vdd} / 2) / 0.02))

.control
op
let supply = v(vpwr)
set supply = "$&supply"
* 20 ps at full height, which does not reach n4, so no step runs
let height_w020_full = $supply
alter @vin[pulse] = [ 0 $&height_w020_full 0.1n 5p 5p 15p 10n ]
tran 1p 420p 0 1p
write noise_w020_full.raw v(in) v(n0) v(n4) v(vpwr)
let half = v(vpwr)[0] / 2
meas tran least_w020_full min v(n4)
if least_w020_full < half
  set low = 0
  set high = 1
  let share_w020_b01 = ($low + $high) / 2
  set middle = "$&share_w020_b01"
  let height_w020_b01 = share_w020_b01 * $supply
  alter @vin[pulse] = [ 0 $&height_w020_b01 0.1n 5p 5p 15p 10n ]
  tran 1p 420p 0 1p
  write noise_w020_b01.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w020_b01 min v(n4)
  if least_w020_b01 < half
    set high = "$middle"
  else
    set low = "$middle"
  end
  let share_w020_b02 = ($low + $high) / 2
  set middle = "$&share_w020_b02"
  let height_w020_b02 = share_w020_b02 * $supply
  alter @vin[pulse] = [ 0 $&height_w020_b02 0.1n 5p 5p 15p 10n ]
  tran 1p 420p 0 1p
  write noise_w020_b02.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w020_b02 min v(n4)
  if least_w020_b02 < half
    set high = "$middle"
  else
    set low = "$middle"
  end
  let share_w020_b03 = ($low + $high) / 2
  set middle = "$&share_w020_b03"
  let height_w020_b03 = share_w020_b03 * $supply
  alter @vin[pulse] = [ 0 $&height_w020_b03 0.1n 5p 5p 15p 10n ]
  tran 1p 420p 0 1p
  write noise_w020_b03.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w020_b03 min v(n4)
  if least_w020_b03 < half
    set high = "$middle"
  else
    set low = "$middle"
  end
  let least_height_w020 = $high
  let unreached_w020 = 0
  print least_height_w020 unreached_w020
else
  let unreached_w020 = 1
  print unreached_w020
end
* 40 ps at full height, then 0.5, 0.75 and 0.875
let height_w040_full = $supply
alter @vin[pulse] = [ 0 $&height_w040_full 0.1n 5p 5p 35p 10n ]
tran 1p 440p 0 1p
write noise_w040_full.raw v(in) v(n0) v(n4) v(vpwr)
let half = v(vpwr)[0] / 2
meas tran least_w040_full min v(n4)
if least_w040_full < half
  set low = 0
  set high = 1
  let share_w040_b01 = ($low + $high) / 2
  set middle = "$&share_w040_b01"
  let height_w040_b01 = share_w040_b01 * $supply
  alter @vin[pulse] = [ 0 $&height_w040_b01 0.1n 5p 5p 35p 10n ]
  tran 1p 440p 0 1p
  write noise_w040_b01.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w040_b01 min v(n4)
  if least_w040_b01 < half
    set high = "$middle"
  else
    set low = "$middle"
  end
  let share_w040_b02 = ($low + $high) / 2
  set middle = "$&share_w040_b02"
  let height_w040_b02 = share_w040_b02 * $supply
  alter @vin[pulse] = [ 0 $&height_w040_b02 0.1n 5p 5p 35p 10n ]
  tran 1p 440p 0 1p
  write noise_w040_b02.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w040_b02 min v(n4)
  if least_w040_b02 < half
    set high = "$middle"
  else
    set low = "$middle"
  end
  let share_w040_b03 = ($low + $high) / 2
  set middle = "$&share_w040_b03"
  let height_w040_b03 = share_w040_b03 * $supply
  alter @vin[pulse] = [ 0 $&height_w040_b03 0.1n 5p 5p 35p 10n ]
  tran 1p 440p 0 1p
  write noise_w040_b03.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w040_b03 min v(n4)
  if least_w040_b03 < half
    set high = "$middle"
  else
    set low = "$middle"
  end
  let least_height_w040 = $high
  let unreached_w040 = 0
  print least_height_w040 unreached_w040
else
  let unreached_w040 = 1
  print unreached_w040
end
* 100 ps at full height, then 0.5, 0.75 and 0.625
let height_w100_full = $supply
alter @vin[pulse] = [ 0 $&height_w100_full 0.1n 5p 5p 96p 10n ]
tran 1p 500p 0 1p
write noise_w100_full.raw v(in) v(n0) v(n4) v(vpwr)
let half = v(vpwr)[0] / 2
meas tran least_w100_full min v(n4)
if least_w100_full < half
  set low = 0
  set high = 1
  let share_w100_b01 = ($low + $high) / 2
  set middle = "$&share_w100_b01"
  let height_w100_b01 = share_w100_b01 * $supply
  alter @vin[pulse] = [ 0 $&height_w100_b01 0.1n 5p 5p 96p 10n ]
  tran 1p 500p 0 1p
  write noise_w100_b01.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w100_b01 min v(n4)
  if least_w100_b01 < half
    set high = "$middle"
  else
    set low = "$middle"
  end
  let share_w100_b02 = ($low + $high) / 2
  set middle = "$&share_w100_b02"
  let height_w100_b02 = share_w100_b02 * $supply
  alter @vin[pulse] = [ 0 $&height_w100_b02 0.1n 5p 5p 96p 10n ]
  tran 1p 500p 0 1p
  write noise_w100_b02.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w100_b02 min v(n4)
  if least_w100_b02 < half
    set high = "$middle"
  else
    set low = "$middle"
  end
  let share_w100_b03 = ($low + $high) / 2
  set middle = "$&share_w100_b03"
  let height_w100_b03 = share_w100_b03 * $supply
  alter @vin[pulse] = [ 0 $&height_w100_b03 0.1n 5p 5p 96p 10n ]
  tran 1p 500p 0 1p
  write noise_w100_b03.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w100_b03 min v(n4)
  if least_w100_b03 < half
    set high = "$middle"
  else
    set low = "$middle"
  end
  let least_height_w100 = $high
  let unreached_w100 = 0
  print least_height_w100 unreached_w100
else
  let unreached_w100 = 1
  print unreached_w100
end
.endc
.end
