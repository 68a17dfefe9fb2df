* zr_fill_1 stated bench: supply leakage

Vpwr vpwr 0 {vdd}
Xfill 0 0 vpwr vpwr zr_fill_1

.control
op
let leakage_nw = abs(i(vpwr) * v(vpwr)) * 1e9
print leakage_nw
.endc
.end
