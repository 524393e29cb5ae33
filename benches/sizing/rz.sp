* Z output resistance with every Y at mid-rail and the load on X (4 pF, or 10 kOhm and its capacitance), at three Z levels
Vdd vdd 0 {vdd}
Vcm cm 0 0.7
Ib ibias 0 {ibias}
Xdut vdd 0 ibias cm cm cm x z {cell}
{load}
Vz z zs dc 0
Vzs zs 0 dc 0.7 ac 1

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
