* set_chain: four zr_inv_4 stages at a fanout of four, stage delays and a 200 ps pulse

* supply and input
Vpwr vpwr 0 DC {vdd}
Vin in 0 PULSE(0 {vdd} 200p 20p 20p 4980p 20n)

* driver from the ideal source
Xdriver in 0 0 vpwr vpwr n0 zr_inv_4

* stages n0 to n4
Xstage1 n0 0 0 vpwr vpwr n1 zr_inv_4
Xstage2 n1 0 0 vpwr vpwr n2 zr_inv_4
Xstage3 n2 0 0 vpwr vpwr n3 zr_inv_4
Xstage4 n3 0 0 vpwr vpwr n4 zr_inv_4

* three more inputs on n0 to n3, four on n4
Xload0_1 n0 0 0 vpwr vpwr open0_1 zr_inv_4
Xload0_2 n0 0 0 vpwr vpwr open0_2 zr_inv_4
Xload0_3 n0 0 0 vpwr vpwr open0_3 zr_inv_4
Xload1_1 n1 0 0 vpwr vpwr open1_1 zr_inv_4
Xload1_2 n1 0 0 vpwr vpwr open1_2 zr_inv_4
Xload1_3 n1 0 0 vpwr vpwr open1_3 zr_inv_4
Xload2_1 n2 0 0 vpwr vpwr open2_1 zr_inv_4
Xload2_2 n2 0 0 vpwr vpwr open2_2 zr_inv_4
Xload2_3 n2 0 0 vpwr vpwr open2_3 zr_inv_4
Xload3_1 n3 0 0 vpwr vpwr open3_1 zr_inv_4
Xload3_2 n3 0 0 vpwr vpwr open3_2 zr_inv_4
Xload3_3 n3 0 0 vpwr vpwr open3_3 zr_inv_4
Xload4_0 n4 0 0 vpwr vpwr open4_0 zr_inv_4
Xload4_1 n4 0 0 vpwr vpwr open4_1 zr_inv_4
Xload4_2 n4 0 0 vpwr vpwr open4_2 zr_inv_4
Xload4_3 n4 0 0 vpwr vpwr open4_3 zr_inv_4

.control
* Time every stage on a rising and a falling input edge 5 ns apart, so each node settles in between.
* The largest step is 3 ps because at 5 ps the worst-stage mismatch at tt moved 0.1 point from the 1 ps run.
tran 3p 10.2n 0 3p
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

* Send the 200 ps pulse, 50 % to 50 %, down the chain
alter @vin[pulse] = [ 0 $&vdd_value 200p 20p 20p 180p 20n ]
tran 3p 4.2n 0 3p
write set_chain_pulse.raw v(in) v(n0) v(n1) v(n2) v(n3) v(n4) v(vpwr)
let half = v(vpwr)[0] / 2

* The output pulse is low-going after five inversions; one that never crosses half the supply is masked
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
