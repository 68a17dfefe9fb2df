* stage4_worst: ideal ramps with stage 4 the worst and the pulse masked, ASCII raw files

.param vdd=1.8

* supply, input and run switch
Vpwr vpwr 0 DC {vdd}
Vin in 0 PULSE(0 {vdd} 200p 20p 20p 980p 20n)
Vmode mode 0 DC 0

* edges run, 40 ps ramps with half-supply crossings in ps:
* n0 falls 250 rises 1250, n1 rises 320 falls 1321, n2 falls 390 rises 1392,
* n3 rises 462 falls 1462, n4 falls 522 rises 1542
Vn0e n0e 0 PWL(0 {vdd} 230p {vdd} 270p 0 1230p 0 1270p {vdd})
Vn1e n1e 0 PWL(0 0 300p 0 340p {vdd} 1301p {vdd} 1341p 0)
Vn2e n2e 0 PWL(0 {vdd} 370p {vdd} 410p 0 1372p 0 1412p {vdd})
Vn3e n3e 0 PWL(0 0 442p 0 482p {vdd} 1442p {vdd} 1482p 0)
Vn4e n4e 0 PWL(0 {vdd} 502p {vdd} 542p 0 1522p 0 1562p {vdd})

* pulse run
* n3 reaches 1.2 V only and n4 dips to 1.2 V, above half the supply
Vn0p n0p 0 PWL(0 {vdd} 230p {vdd} 270p 0 430p 0 470p {vdd})
Vn1p n1p 0 PWL(0 0 310p 0 350p {vdd} 510p {vdd} 550p 0)
Vn2p n2p 0 PWL(0 {vdd} 390p {vdd} 430p 0 590p 0 630p {vdd})
Vn3p n3p 0 PWL(0 0 470p 0 510p 1.2 560p 1.2 600p 0)
Vn4p n4p 0 PWL(0 {vdd} 560p {vdd} 600p 1.2 640p 1.2 680p {vdd})

* nodes follow the edges run at mode 0 and the pulse run at mode 1
Bn0 n0 0 V = v(n0e) * (1 - v(mode)) + v(n0p) * v(mode)
Bn1 n1 0 V = v(n1e) * (1 - v(mode)) + v(n1p) * v(mode)
Bn2 n2 0 V = v(n2e) * (1 - v(mode)) + v(n2p) * v(mode)
Bn3 n3 0 V = v(n3e) * (1 - v(mode)) + v(n3p) * v(mode)
Bn4 n4 0 V = v(n4e) * (1 - v(mode)) + v(n4p) * v(mode)

.control
set filetype=ascii
tran 1p 2200p 0 1p
write set_chain_edges.raw v(in) v(n0) v(n1) v(n2) v(n3) v(n4) v(vpwr)
let half = v(vpwr)[0] / 2
let vdd_value = v(vpwr)[0]
meas tran tplh1 trig v(n0) val=$&half fall=1 targ v(n1) val=$&half rise=1
meas tran tphl1 trig v(n0) val=$&half rise=1 targ v(n1) val=$&half fall=1
meas tran tplh2 trig v(n1) val=$&half fall=1 targ v(n2) val=$&half rise=1
meas tran tphl2 trig v(n1) val=$&half rise=1 targ v(n2) val=$&half fall=1
meas tran tplh3 trig v(n2) val=$&half fall=1 targ v(n3) val=$&half rise=1
meas tran tphl3 trig v(n2) val=$&half rise=1 targ v(n3) val=$&half fall=1
meas tran tplh4 trig v(n3) val=$&half fall=1 targ v(n4) val=$&half rise=1
meas tran tphl4 trig v(n3) val=$&half rise=1 targ v(n4) val=$&half fall=1
let tplh1_ps = tplh1 * 1e12
let tphl1_ps = tphl1 * 1e12
let tplh2_ps = tplh2 * 1e12
let tphl2_ps = tphl2 * 1e12
let tplh3_ps = tplh3 * 1e12
let tphl3_ps = tphl3 * 1e12
let tplh4_ps = tplh4 * 1e12
let tphl4_ps = tphl4 * 1e12
print tplh1_ps tphl1_ps tplh2_ps tphl2_ps tplh3_ps tphl3_ps tplh4_ps tphl4_ps

* Take the worst stage's mismatch
let mismatch1_pct = 200 * abs(tplh1 - tphl1) / (tplh1 + tphl1)
let mismatch2_pct = 200 * abs(tplh2 - tphl2) / (tplh2 + tphl2)
let mismatch3_pct = 200 * abs(tplh3 - tphl3) / (tplh3 + tphl3)
let mismatch4_pct = 200 * abs(tplh4 - tphl4) / (tplh4 + tphl4)
let stages = vector(4)
let stages[0] = mismatch1_pct
let stages[1] = mismatch2_pct
let stages[2] = mismatch3_pct
let stages[3] = mismatch4_pct
let mismatch_pct = vecmax(stages)
print mismatch1_pct mismatch2_pct mismatch3_pct mismatch4_pct mismatch_pct

* Switch the nodes to the pulse run and send the 200 ps pulse
alter vmode dc = 1
alter @vin[pulse] = [ 0 $&vdd_value 200p 20p 20p 180p 20n ]
tran 1p 1200p 0 1p
write set_chain_pulse.raw v(in) v(n0) v(n1) v(n2) v(n3) v(n4) v(vpwr)
let half = v(vpwr)[0] / 2

* Call the pulse masked when n4 never crosses half the supply
meas tran n4_least min v(n4)
if n4_least < half
  meas tran out_fall when v(n4)=$&half fall=1
  meas tran out_rise when v(n4)=$&half rise=1
  let pulse_width_ps = (out_rise - out_fall) * 1e12
  let pulse_distortion_ps = pulse_width_ps - 200
  let pulse_masked = 0
  print pulse_width_ps pulse_distortion_ps pulse_masked
else
  let pulse_width_ps = 0
  let pulse_masked = 1
  print pulse_width_ps pulse_masked
end
.endc
.end
