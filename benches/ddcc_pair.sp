* DDCC input pairs across the allpass swing: transconductance kept at +-225 mV
* Y1 = VCM + vd/2 and Y2 = Y3 = VCM - vd/2, so X follows to VCM + vd/2 and the pair
* Y3/X sees -vd while the pair Y1/Y2 sees vd. A pair's signal current is its
* source-to-source voltage over the degeneration resistor, which cancels in the
* ratio. gm_kept_NNN is the least slope over |vd| <= 225 mV over the slope at
* vd = 0, the lesser of the two pairs, at a common mode of NNN mV; gm_kept is
* the least of the three. A tail that leaves saturation shows as a collapse.
* The sweep is a slow transient from the operating point at mid-rail: vd ramps
* over +-225 mV at 0.7, 0.45 and 0.95 V in turn, and the common mode moves with
* vd at zero. A DC analysis started away from mid-rail can settle on a false
* solution with nodes outside the supply, and a slow ramp never leaves the
* physical branch.
Vdd vdd 0 {vdd}
Vcm cm 0 pwl(0 0.7 20u 0.7 25u 0.45 45u 0.45 55u 0.95 75u 0.95)
Vd d 0 pwl(0 0 5u -0.225 15u 0.225 20u 0 25u 0 30u -0.225 40u 0.225 45u 0 55u 0 60u -0.225 70u 0.225 75u 0)
E1 y1 cm d 0 0.5
E2 y2 cm d 0 -0.5
Ib ib 0 1.5u
Xdut vdd 0 ib y1 y2 y2 x z ddcc_minus
Cl x cm 4p
Vz z cm 0
* Convergence aid: the operating point skips the direct attempt and goes to source stepping, which
* ramps the supplies as at power-up. A direct attempt, gmin stepping or a shunt at every node can
* settle this circuit on a false solution of the kit's models with nodes outside
* the supply (the xhigh_po body turns negative far outside it).
.option gminsteps=0 itl1=500 noopiter

.control
tran 10n 75u
linearize v(xdut.sa1) v(xdut.sa2) v(xdut.sb1) v(xdut.sb2)
* vd moves 450 mV in 10 us on each rising ramp
let ga = abs(deriv(v(xdut.sa1) - v(xdut.sa2)))/45e3
let gb = abs(deriv(v(xdut.sb1) - v(xdut.sb2)))/45e3
* the rising ramps cross vd = 0 at 10, 35 and 65 us; their ends are left out by 20 ns
meas tran a700 min ga from=5.02u to=14.98u
meas tran b700 min gb from=5.02u to=14.98u
meas tran a700_0 find ga at=10u
meas tran b700_0 find gb at=10u
meas tran a450 min ga from=30.02u to=39.98u
meas tran b450 min gb from=30.02u to=39.98u
meas tran a450_0 find ga at=35u
meas tran b450_0 find gb at=35u
meas tran a950 min ga from=60.02u to=69.98u
meas tran b950 min gb from=60.02u to=69.98u
meas tran a950_0 find ga at=65u
meas tran b950_0 find gb at=65u
let gm_kept_700 = min(a700/a700_0, b700/b700_0)
let gm_kept_450 = min(a450/a450_0, b450/b450_0)
let gm_kept_950 = min(a950/a950_0, b950/b950_0)
let gm_kept = min(gm_kept_450, min(gm_kept_700, gm_kept_950))
print gm_kept_450 gm_kept_700 gm_kept_950 gm_kept
.endc
.end
