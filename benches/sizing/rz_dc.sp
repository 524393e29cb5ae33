* Z output resistance from the DC slope of the Z current around mid-rail
Vdd vdd 0 {vdd}
Vcm cm 0 0.7
Ib ibias 0 {ibias}
Xdut vdd 0 ibias cm cm cm x z {cell}
Cl x cm 4p
Vz z 0 dc 0.7

* Convergence aid: the operating point goes straight to source stepping in 200 fixed steps,
* which ramps the supplies as at power-up. A direct attempt, gmin stepping, a shunt at every
* node or adaptive source stepping can take the kit's xhigh_po body expression far outside
* the supply, where it overflows or settles on a false solution.
.option gminsteps=0 itl1=500 noopiter srcsteps=200

.control
dc vz 0.65 0.75 0.05
let rz_dc_ohm = 0.1/abs(i(vz)[2] - i(vz)[0])
print rz_dc_ohm
.endc
.end
