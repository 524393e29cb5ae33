* Z output resistance with every Y at mid-rail and 4 pF on X, at three Z levels
Vdd vdd 0 {vdd}
Vcm cm 0 0.7
Ib ibias 0 {ibias}
Xdut vdd 0 ibias cm cm cm x z {cell}
Cl x cm 4p
Vz z zs dc 0
Vzs zs 0 dc 0.7 ac 1

.control
ac lin 3 1e3 3e3
let rz = 1/abs(real(i(vz)))
meas ac rz_mid_ohm find rz at=2e3
alter vzs dc 0.45
ac lin 3 1e3 3e3
let rz = 1/abs(real(i(vz)))
meas ac rz_low_ohm find rz at=2e3
alter vzs dc 0.95
ac lin 3 1e3 3e3
let rz = 1/abs(real(i(vz)))
meas ac rz_high_ohm find rz at=2e3
.endc
.end
