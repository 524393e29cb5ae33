* DDCC DC characterisation: supply, beta of each Y over the input range, r_z of each Z
* Figures end in _p for ddcc (Z+) and _m for ddcc_minus (Z-).
* idd_*_ua: current out of VDD with every Y at mid-rail, IBIAS reference included.
* beta*: dV(X)/dV(Y) with the other inputs at mid-rail, 4 pF on X (the cell is
* compensated by it and rings without it) and Z at mid-rail; beta2 is taken against -V(Y2) so that every beta reads +1. The bare
* name is the slope at 0.7 V, _min and _max its extremes for Y from 0.45 to 0.95 V.
* rz_*_kohm: Z output resistance from the slope of the Z current at 0.45 (low),
* 0.7 (mid) and 0.95 V (high), every Y at mid-rail.
* The sweeps are one slow transient from the operating point at mid-rail: each Y
* in turn ramps down to 0.4 V, up to 1.0 V at 50 mV/us and back, then Z ramps
* from 0.4 to 1.0 V at 30 mV/us. Slopes are read 1 us or more from a corner of a ramp. A DC analysis started away from mid-rail can settle on
* a false solution with nodes outside the supply; a slow ramp stays on the
* physical branch, and the ramps are slow enough that no capacitance shows.
Vddp vddp 0 {vdd}
Vddm vddm 0 {vdd}
Vcm cm 0 0.7
Vy1 y1 0 pwl(0 0.7 2u 0.7 8u 0.4 20u 1.0 26u 0.7)
Vy2 y2 0 pwl(0 0.7 26u 0.7 32u 0.4 44u 1.0 50u 0.7)
Vy3 y3 0 pwl(0 0.7 50u 0.7 56u 0.4 68u 1.0 74u 0.7)
Vzp zp 0 pwl(0 0.7 74u 0.7 79u 0.4 99u 1.0 104u 0.7)
Vzm zm 0 pwl(0 0.7 74u 0.7 79u 0.4 99u 1.0 104u 0.7)
Ibp bp 0 1.5u
Ibm bm 0 1.5u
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
op
let idd_p_ua = -i(vddp)*1e6
let idd_m_ua = -i(vddm)*1e6
print idd_p_ua idd_m_ua

tran 10n 104u 0 50n
linearize v(xp) v(xm) i(vzp) i(vzm)
* Y from 0.45 to 0.95 V: 9 to 19 us, 33 to 43 us and 57 to 67 us; Z at 0.45, 0.7 and 0.95 V: 80.667, 89 and 97.333 us
let sp = deriv(v(xp))/5e4
let sm = deriv(v(xm))/5e4
let gzp = deriv(i(vzp))/3e4
let gzm = deriv(i(vzm))/3e4
meas tran beta1_p find sp at=14u
meas tran beta1_m find sm at=14u
meas tran beta1_p_min min sp from=9u to=19u
meas tran beta1_p_max max sp from=9u to=19u
meas tran beta1_m_min min sm from=9u to=19u
meas tran beta1_m_max max sm from=9u to=19u
let sp = -sp
let sm = -sm
meas tran beta2_p find sp at=38u
meas tran beta2_m find sm at=38u
meas tran beta2_p_min min sp from=33u to=43u
meas tran beta2_p_max max sp from=33u to=43u
meas tran beta2_m_min min sm from=33u to=43u
meas tran beta2_m_max max sm from=33u to=43u
let sp = -sp
let sm = -sm
meas tran beta3_p find sp at=62u
meas tran beta3_m find sm at=62u
meas tran beta3_p_min min sp from=57u to=67u
meas tran beta3_p_max max sp from=57u to=67u
meas tran beta3_m_min min sm from=57u to=67u
meas tran beta3_m_max max sm from=57u to=67u
* Z at 0.45, 0.7 and 0.95 V
meas tran gz_p_low find gzp at=80.667u
meas tran gz_p_mid find gzp at=89u
meas tran gz_p_high find gzp at=97.333u
meas tran gz_m_low find gzm at=80.667u
meas tran gz_m_mid find gzm at=89u
meas tran gz_m_high find gzm at=97.333u
let rz_p_low_kohm = 1e-3/abs(gz_p_low)
let rz_p_mid_kohm = 1e-3/abs(gz_p_mid)
let rz_p_high_kohm = 1e-3/abs(gz_p_high)
let rz_m_low_kohm = 1e-3/abs(gz_m_low)
let rz_m_mid_kohm = 1e-3/abs(gz_m_mid)
let rz_m_high_kohm = 1e-3/abs(gz_m_high)
print rz_p_low_kohm rz_p_mid_kohm rz_p_high_kohm rz_m_low_kohm rz_m_mid_kohm rz_m_high_kohm
.endc
.end
