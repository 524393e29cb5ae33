* DDCC DC characterisation: supply, beta of each Y over the input range, r_z of each Z
* Figures end in _p for ddcc (Z+) and _m for ddcc_minus (Z-).
* idd_*_ua: current out of VDD with every Y at mid-rail, IBIAS reference included.
* beta*: dV(X)/dV(Y) with the other inputs at mid-rail, 4 pF on X (the cell is
* compensated by it and rings without it) and Z at mid-rail; beta2 is taken against -V(Y2) so that every beta reads +1. The bare
* name is the slope at 0.7 V, _min and _max its extremes for Y from 0.45 to 0.95 V.
* rz_*_kohm: Z output resistance from the slope of the Z current at 0.45 (low),
* 0.7 (mid) and 0.95 V (high), every Y at mid-rail.
* The sweeps are one slow transient. VDD, the mid-rail and IBIAS rise from zero in
* 1 us and settle until 5 us, where the supply current is read at 6.5 us; then
* each Y in turn ramps down to 0.4 V, up to 1.0 V at 50 mV/us and back, and Z
* ramps from 0.4 to 1.0 V at 30 mV/us. Slopes are read 1 us or more from a corner
* of a ramp. An operating point sought directly can settle on a false solution
* with nodes outside the supply; a slow ramp stays on the physical branch, and
* the ramps are slow enough that no capacitance shows.
Vddp vddp 0 pwl(0 0 1u {vdd})
Vddm vddm 0 pwl(0 0 1u {vdd})
Vcm cm 0 pwl(0 0 1u 0.7)
Vy1 y1 0 pwl(0 0 1u 0.7 5u 0.7 7u 0.7 13u 0.4 25u 1.0 31u 0.7)
Vy2 y2 0 pwl(0 0 1u 0.7 5u 0.7 31u 0.7 37u 0.4 49u 1.0 55u 0.7)
Vy3 y3 0 pwl(0 0 1u 0.7 5u 0.7 55u 0.7 61u 0.4 73u 1.0 79u 0.7)
Vzp zp 0 pwl(0 0 1u 0.7 5u 0.7 79u 0.7 84u 0.4 104u 1.0 109u 0.7)
Vzm zm 0 pwl(0 0 1u 0.7 5u 0.7 79u 0.7 84u 0.4 104u 1.0 109u 0.7)
Ibp bp 0 pwl(0 0 1u 1.5u)
Ibm bm 0 pwl(0 0 1u 1.5u)
Xp vddp 0 bp y1 y2 y3 xp zp ddcc
Xm vddm 0 bm y1 y2 y3 xm zm ddcc_minus
Clp xp cm 4p
Clm xm cm 4p
* Convergence aid: the operating point skips the direct attempt and goes to source stepping, which
* ramps the supplies as at power-up. A direct attempt, gmin stepping or a shunt at every node can
* settle this circuit on a false solution of the kit's models with nodes outside
* the supply (the xhigh_po body turns negative far outside it).
.option gminsteps=0 itl1=500 noopiter

.control
tran 10n 109u 0 50n
* rails check (written by benches/sanity.py): every first-stage node of each
* instance within the supply over the whole run; the kit's xhigh_po model has a
* branch of negative resistance far outside it, and a run that lands there must
* not pass
let top_xp = vecmax(v(xp.a))
let bottom_xp = vecmin(v(xp.a))
let top_xp = max(top_xp, vecmax(v(xp.b)))
let bottom_xp = min(bottom_xp, vecmin(v(xp.b)))
let top_xp = max(top_xp, vecmax(v(xp.fa)))
let bottom_xp = min(bottom_xp, vecmin(v(xp.fa)))
let top_xp = max(top_xp, vecmax(v(xp.fb)))
let bottom_xp = min(bottom_xp, vecmin(v(xp.fb)))
let top_xp = max(top_xp, vecmax(v(xp.sa1)))
let bottom_xp = min(bottom_xp, vecmin(v(xp.sa1)))
let top_xp = max(top_xp, vecmax(v(xp.sa2)))
let bottom_xp = min(bottom_xp, vecmin(v(xp.sa2)))
let top_xp = max(top_xp, vecmax(v(xp.sb1)))
let bottom_xp = min(bottom_xp, vecmin(v(xp.sb1)))
let top_xp = max(top_xp, vecmax(v(xp.sb2)))
let bottom_xp = min(bottom_xp, vecmin(v(xp.sb2)))
let top_xm = vecmax(v(xm.a))
let bottom_xm = vecmin(v(xm.a))
let top_xm = max(top_xm, vecmax(v(xm.b)))
let bottom_xm = min(bottom_xm, vecmin(v(xm.b)))
let top_xm = max(top_xm, vecmax(v(xm.fa)))
let bottom_xm = min(bottom_xm, vecmin(v(xm.fa)))
let top_xm = max(top_xm, vecmax(v(xm.fb)))
let bottom_xm = min(bottom_xm, vecmin(v(xm.fb)))
let top_xm = max(top_xm, vecmax(v(xm.sa1)))
let bottom_xm = min(bottom_xm, vecmin(v(xm.sa1)))
let top_xm = max(top_xm, vecmax(v(xm.sa2)))
let bottom_xm = min(bottom_xm, vecmin(v(xm.sa2)))
let top_xm = max(top_xm, vecmax(v(xm.sb1)))
let bottom_xm = min(bottom_xm, vecmin(v(xm.sb1)))
let top_xm = max(top_xm, vecmax(v(xm.sb2)))
let bottom_xm = min(bottom_xm, vecmin(v(xm.sb2)))
let rails_ok = (top_xp lt 1.6)*(bottom_xp gt -0.2)*(top_xm lt 1.6)*(bottom_xm gt -0.2)
print rails_ok
linearize v(xp) v(xm) i(vzp) i(vzm) i(vddp) i(vddm)
let ip = -i(vddp)*1e6
let im = -i(vddm)*1e6
meas tran idd_p_ua find ip at=6.5u
meas tran idd_m_ua find im at=6.5u
* Y from 0.45 to 0.95 V: 14 to 24 us, 38 to 48 us and 62 to 72 us; Z at 0.45, 0.7 and 0.95 V: 85.667, 94 and 102.333 us
let sp = deriv(v(xp))/5e4
let sm = deriv(v(xm))/5e4
let gzp = deriv(i(vzp))/3e4
let gzm = deriv(i(vzm))/3e4
meas tran beta1_p find sp at=19u
meas tran beta1_m find sm at=19u
meas tran beta1_p_min min sp from=14u to=24u
meas tran beta1_p_max max sp from=14u to=24u
meas tran beta1_m_min min sm from=14u to=24u
meas tran beta1_m_max max sm from=14u to=24u
let sp = -sp
let sm = -sm
meas tran beta2_p find sp at=43u
meas tran beta2_m find sm at=43u
meas tran beta2_p_min min sp from=38u to=48u
meas tran beta2_p_max max sp from=38u to=48u
meas tran beta2_m_min min sm from=38u to=48u
meas tran beta2_m_max max sm from=38u to=48u
let sp = -sp
let sm = -sm
meas tran beta3_p find sp at=67u
meas tran beta3_m find sm at=67u
meas tran beta3_p_min min sp from=62u to=72u
meas tran beta3_p_max max sp from=62u to=72u
meas tran beta3_m_min min sm from=62u to=72u
meas tran beta3_m_max max sm from=62u to=72u
* Z at 0.45, 0.7 and 0.95 V
meas tran gz_p_low find gzp at=85.667u
meas tran gz_p_mid find gzp at=94u
meas tran gz_p_high find gzp at=102.333u
meas tran gz_m_low find gzm at=85.667u
meas tran gz_m_mid find gzm at=94u
meas tran gz_m_high find gzm at=102.333u
let rz_p_low_kohm = 1e-3/abs(gz_p_low)
let rz_p_mid_kohm = 1e-3/abs(gz_p_mid)
let rz_p_high_kohm = 1e-3/abs(gz_p_high)
let rz_m_low_kohm = 1e-3/abs(gz_m_low)
let rz_m_mid_kohm = 1e-3/abs(gz_m_mid)
let rz_m_high_kohm = 1e-3/abs(gz_m_high)
print rz_p_low_kohm rz_p_mid_kohm rz_p_high_kohm rz_m_low_kohm rz_m_mid_kohm rz_m_high_kohm
.endc
.end
