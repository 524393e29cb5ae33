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
* The first stage's nodes start near their levels: source stepping alone ended on a false
* solution of this kind once (ddcc_minus at ff, node ca at 21 kV).
.nodeset v(xdut.a)=0.62 v(xdut.b)=0.62 v(xdut.ca)=0.62 v(xdut.l1)=0.09 v(xdut.l2)=0.09
+ v(xdut.sa1)=0.66 v(xdut.sa2)=0.66 v(xdut.sb1)=0.66 v(xdut.sb2)=0.66 v(xdut.fa)=1.12 v(xdut.fb)=1.12

.control
dc vz 0.65 0.75 0.05
let rz_dc_ohm = 0.1/abs(i(vz)[2] - i(vz)[0])
print rz_dc_ohm
.endc
.end
