* zr_tap_1 stated bench: supply leakage and the well ties

* supply with a small-signal source for the tie capacitance
Vpwr vpwr 0 DC {vdd} AC 1
Xtap 0 vpwr zr_tap_1

.control
op
let leakage_nw = abs(i(vpwr) * v(vpwr)) * 1e9
print leakage_nw

* The nwell-to-substrate junction sits between VPWR and VGND only when both taps tie their wells
ac lin 1 1meg 1meg
let tie_ff = abs(i(vpwr)) / (2 * pi * 1e6) * 1e15
print tie_ff
.endc
.end
