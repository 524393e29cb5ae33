* DDCC input pairs across the allpass swing: transconductance kept at +-225 mV
* Y1 = VCM + vd/2 and Y2 = Y3 = VCM - vd/2, so X follows to VCM + vd/2 and the pair
* Y3/X sees -vd while the pair Y1/Y2 sees vd. A pair's signal current is its
* source-to-source voltage over the degeneration resistor, which cancels in the
* ratio. gm_kept_NNN is the least slope over |vd| <= 225 mV over the slope at
* vd = 0, the lesser of the two pairs, at a common mode of NNN mV; gm_kept is
* the least of the three. A tail that leaves saturation shows as a collapse.
* VDD, the mid-rail and IBIAS rise from zero in 1 us and settle until 5 us; then
* vd ramps over +-260 mV at 0.7, 0.45 and 0.95 V in turn, and the common mode
* moves with vd at zero. An operating point sought directly can settle on a
* false solution with nodes outside the supply, and a slow ramp never leaves the
* physical branch.
Vdd vdd 0 pwl(0 0 1u {vdd})
Vcm cm 0 pwl(0 0 1u 0.7 5u 0.7 25u 0.7 30u 0.45 50u 0.45 60u 0.95 80u 0.95)
Vd d 0 pwl(5u 0 10u -0.26 20u 0.26 25u 0 30u 0 35u -0.26 45u 0.26 50u 0 60u 0 65u -0.26 75u 0.26 80u 0)
E1 y1 cm d 0 0.5
E2 y2 cm d 0 -0.5
Ib ib 0 pwl(0 0 1u 1.5u)
Xdut vdd 0 ib y1 y2 y2 x z ddcc_minus
Cl x cm 4p
Vz z cm 0
* Convergence aid: the operating point skips the direct attempt and goes to source stepping, which
* ramps the supplies as at power-up. A direct attempt, gmin stepping or a shunt at every node can
* settle this circuit on a false solution of the kit's models with nodes outside
* the supply (the xhigh_po body turns negative far outside it).
.option gminsteps=0 itl1=500 noopiter

.control
tran 10n 80u
* rails check (written by benches/sanity.py): every first-stage node of each
* instance within the supply over the whole run; the kit's xhigh_po model has a
* branch of negative resistance far outside it, and a run that lands there must
* not pass
let top_xdut = vecmax(v(xdut.a))
let bottom_xdut = vecmin(v(xdut.a))
let top_xdut = max(top_xdut, vecmax(v(xdut.b)))
let bottom_xdut = min(bottom_xdut, vecmin(v(xdut.b)))
let top_xdut = max(top_xdut, vecmax(v(xdut.fa)))
let bottom_xdut = min(bottom_xdut, vecmin(v(xdut.fa)))
let top_xdut = max(top_xdut, vecmax(v(xdut.fb)))
let bottom_xdut = min(bottom_xdut, vecmin(v(xdut.fb)))
let top_xdut = max(top_xdut, vecmax(v(xdut.sa1)))
let bottom_xdut = min(bottom_xdut, vecmin(v(xdut.sa1)))
let top_xdut = max(top_xdut, vecmax(v(xdut.sa2)))
let bottom_xdut = min(bottom_xdut, vecmin(v(xdut.sa2)))
let top_xdut = max(top_xdut, vecmax(v(xdut.sb1)))
let bottom_xdut = min(bottom_xdut, vecmin(v(xdut.sb1)))
let top_xdut = max(top_xdut, vecmax(v(xdut.sb2)))
let bottom_xdut = min(bottom_xdut, vecmin(v(xdut.sb2)))
let rails_ok = (top_xdut lt 1.6)*(bottom_xdut gt -0.2)
print rails_ok
linearize v(xdut.sa1) v(xdut.sa2) v(xdut.sb1) v(xdut.sb2)
* vd moves 520 mV in 10 us on each rising ramp
let ga = abs(deriv(v(xdut.sa1) - v(xdut.sa2)))/52e3
let gb = abs(deriv(v(xdut.sb1) - v(xdut.sb2)))/52e3
* the rising ramps cross vd = 0 at 15, 40 and 70 us and |vd| = 225 mV 4.3 us either
* side; the ramp runs on to 260 mV so that the loop has settled from the turn, about
* 0.7 us earlier, when the window opens (node a's capacitor leaves a slow tail there)
meas tran a700 min ga from=10.7u to=19.3u
meas tran b700 min gb from=10.7u to=19.3u
meas tran a700_0 find ga at=15u
meas tran b700_0 find gb at=15u
meas tran a450 min ga from=35.7u to=44.3u
meas tran b450 min gb from=35.7u to=44.3u
meas tran a450_0 find ga at=40u
meas tran b450_0 find gb at=40u
meas tran a950 min ga from=65.7u to=74.3u
meas tran b950 min gb from=65.7u to=74.3u
meas tran a950_0 find ga at=70u
meas tran b950_0 find gb at=70u
let gm_kept_700 = min(a700/a700_0, b700/b700_0)
let gm_kept_450 = min(a450/a450_0, b450/b450_0)
let gm_kept_950 = min(a950/a950_0, b950/b950_0)
let gm_kept = min(gm_kept_450, min(gm_kept_700, gm_kept_950))
print gm_kept_450 gm_kept_700 gm_kept_950 gm_kept
.endc
.end
