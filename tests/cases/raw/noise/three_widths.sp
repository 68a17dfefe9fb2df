* set_noise: ideal noise case with three widths, each reaching n4 at its own height

.param vdd=1.8

* supply and input
Vpwr vpwr 0 DC {vdd}
Vin in 0 PULSE(0 0 0.1n 5p 5p 5p 10n)

* n0 inverts the input, and n4 falls where the input through a 40 ps RC passes half the supply:
* the 20 ps pulse reaches n4 at no height, the 40 ps one from 0.9 and the 100 ps one from 0.7
Bn0 n0 0 V = {vdd} - v(in)
Rfilter in filtered 1k
Cfilter filtered 0 40f
Bn4 n4 0 V = {vdd} / 2 * (1 - tanh((v(filtered) - {vdd} / 2) / 0.02))

.control
op
let supply = v(vpwr)
set supply = "$&supply"
* 20 ps wide at half height
set found = 0
if $found = 0
  let height_w020_h030 = 0.3 * $supply
  alter @vin[pulse] = [ 0 $&height_w020_h030 0.1n 5p 5p 15p 10n ]
  tran 1p 0.5n 0 1p
  write noise_w020_h030.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w020_h030 min v(n4)
  if least_w020_h030 < half
    set found = 0.3
  end
end
if $found = 0
  let height_w020_h050 = 0.5 * $supply
  alter @vin[pulse] = [ 0 $&height_w020_h050 0.1n 5p 5p 15p 10n ]
  tran 1p 0.5n 0 1p
  write noise_w020_h050.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w020_h050 min v(n4)
  if least_w020_h050 < half
    set found = 0.5
  end
end
if $found = 0
  let height_w020_h070 = 0.7 * $supply
  alter @vin[pulse] = [ 0 $&height_w020_h070 0.1n 5p 5p 15p 10n ]
  tran 1p 0.5n 0 1p
  write noise_w020_h070.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w020_h070 min v(n4)
  if least_w020_h070 < half
    set found = 0.7
  end
end
if $found = 0
  let height_w020_h090 = 0.9 * $supply
  alter @vin[pulse] = [ 0 $&height_w020_h090 0.1n 5p 5p 15p 10n ]
  tran 1p 0.5n 0 1p
  write noise_w020_h090.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w020_h090 min v(n4)
  if least_w020_h090 < half
    set found = 0.9
  end
end
if $found = 0
  let height_w020_h100 = 1 * $supply
  alter @vin[pulse] = [ 0 $&height_w020_h100 0.1n 5p 5p 15p 10n ]
  tran 1p 0.5n 0 1p
  write noise_w020_h100.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w020_h100 min v(n4)
  if least_w020_h100 < half
    set found = 1
  end
end
let least_height_w020 = $found
let unreached_w020 = 0
if $found = 0
  let unreached_w020 = 1
end
print least_height_w020 unreached_w020
* 40 ps wide at half height
set found = 0
if $found = 0
  let height_w040_h030 = 0.3 * $supply
  alter @vin[pulse] = [ 0 $&height_w040_h030 0.1n 5p 5p 35p 10n ]
  tran 1p 0.5n 0 1p
  write noise_w040_h030.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w040_h030 min v(n4)
  if least_w040_h030 < half
    set found = 0.3
  end
end
if $found = 0
  let height_w040_h050 = 0.5 * $supply
  alter @vin[pulse] = [ 0 $&height_w040_h050 0.1n 5p 5p 35p 10n ]
  tran 1p 0.5n 0 1p
  write noise_w040_h050.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w040_h050 min v(n4)
  if least_w040_h050 < half
    set found = 0.5
  end
end
if $found = 0
  let height_w040_h070 = 0.7 * $supply
  alter @vin[pulse] = [ 0 $&height_w040_h070 0.1n 5p 5p 35p 10n ]
  tran 1p 0.5n 0 1p
  write noise_w040_h070.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w040_h070 min v(n4)
  if least_w040_h070 < half
    set found = 0.7
  end
end
if $found = 0
  let height_w040_h090 = 0.9 * $supply
  alter @vin[pulse] = [ 0 $&height_w040_h090 0.1n 5p 5p 35p 10n ]
  tran 1p 0.5n 0 1p
  write noise_w040_h090.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w040_h090 min v(n4)
  if least_w040_h090 < half
    set found = 0.9
  end
end
if $found = 0
  let height_w040_h100 = 1 * $supply
  alter @vin[pulse] = [ 0 $&height_w040_h100 0.1n 5p 5p 35p 10n ]
  tran 1p 0.5n 0 1p
  write noise_w040_h100.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w040_h100 min v(n4)
  if least_w040_h100 < half
    set found = 1
  end
end
let least_height_w040 = $found
let unreached_w040 = 0
if $found = 0
  let unreached_w040 = 1
end
print least_height_w040 unreached_w040
* 100 ps wide at half height
set found = 0
if $found = 0
  let height_w100_h030 = 0.3 * $supply
  alter @vin[pulse] = [ 0 $&height_w100_h030 0.1n 5p 5p 95p 10n ]
  tran 1p 0.5n 0 1p
  write noise_w100_h030.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w100_h030 min v(n4)
  if least_w100_h030 < half
    set found = 0.3
  end
end
if $found = 0
  let height_w100_h050 = 0.5 * $supply
  alter @vin[pulse] = [ 0 $&height_w100_h050 0.1n 5p 5p 95p 10n ]
  tran 1p 0.5n 0 1p
  write noise_w100_h050.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w100_h050 min v(n4)
  if least_w100_h050 < half
    set found = 0.5
  end
end
if $found = 0
  let height_w100_h070 = 0.7 * $supply
  alter @vin[pulse] = [ 0 $&height_w100_h070 0.1n 5p 5p 95p 10n ]
  tran 1p 0.5n 0 1p
  write noise_w100_h070.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w100_h070 min v(n4)
  if least_w100_h070 < half
    set found = 0.7
  end
end
if $found = 0
  let height_w100_h090 = 0.9 * $supply
  alter @vin[pulse] = [ 0 $&height_w100_h090 0.1n 5p 5p 95p 10n ]
  tran 1p 0.5n 0 1p
  write noise_w100_h090.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w100_h090 min v(n4)
  if least_w100_h090 < half
    set found = 0.9
  end
end
if $found = 0
  let height_w100_h100 = 1 * $supply
  alter @vin[pulse] = [ 0 $&height_w100_h100 0.1n 5p 5p 95p 10n ]
  tran 1p 0.5n 0 1p
  write noise_w100_h100.raw v(in) v(n0) v(n4) v(vpwr)
  let half = v(vpwr)[0] / 2
  meas tran least_w100_h100 min v(n4)
  if least_w100_h100 < half
    set found = 1
  end
end
let least_height_w100 = $found
let unreached_w100 = 0
if $found = 0
  let unreached_w100 = 1
end
print least_height_w100 unreached_w100
.endc
.end
