* DDCC current transfer from X to Z over +-25 uA, Z+ and Z- cells
* alpha is the chord slope of the Z current against the X current, both
* taken as current out of the pin through a 0 V source, over five points
* from -25 to +25 uA;
* the Z- cell's slope is negated so that both read +1. VDD, the mid-rail and
* IBIAS rise from zero in 1 us, and from 6 us the X current is a slow ramp,
* because an operating point sought directly can settle on a false solution
* with nodes outside the supply; 4 pF on X keeps the loop compensated and takes
* no current worth the name.
Vdd vdd 0 pwl(0 0 1u {vdd})
Vcm cm 0 pwl(0 0 1u 0.7)
Ibp ibp 0 pwl(0 0 1u 1.5u)
Ibm ibm 0 pwl(0 0 1u 1.5u)
Xplus vdd 0 ibp cm cm cm xpin zp ddcc
Xminus vdd 0 ibm cm cm cm xmin zm ddcc_minus
Vxp xpin xp 0
Vxm xmin xm 0
Cxp xp cm 4p
Cxm xm cm 4p
* -27.5 to +27.5 uA at 2.5 uA/us: -25, -12.5, 0, 12.5 and 25 uA at 13, 18, 23, 28 and 33 us
Ixp xp cm pwl(0 0 6u 0 12u -27.5u 34u 27.5u 39u 0)
Ixm xm cm pwl(0 0 6u 0 12u -27.5u 34u 27.5u 39u 0)
Vzp zp cm 0
Vzm zm cm 0
* Convergence aid: the operating point skips the direct attempt and goes to source stepping, which
* ramps the supplies as at power-up. A direct attempt, gmin stepping or a shunt at every node can
* settle this circuit on a false solution of the kit's models with nodes outside
* the supply (the xhigh_po body turns negative far outside it).
.option gminsteps=0 itl1=500 noopiter

.control
tran 10n 39u 0 10n
* rails check (written by benches/sanity.py): every first-stage node of each
* instance within the supply over the whole run; the kit's xhigh_po model has a
* branch of negative resistance far outside it, and a run that lands there must
* not pass
let top_xplus = vecmax(v(xplus.a))
let bottom_xplus = vecmin(v(xplus.a))
let top_xplus = max(top_xplus, vecmax(v(xplus.b)))
let bottom_xplus = min(bottom_xplus, vecmin(v(xplus.b)))
let top_xplus = max(top_xplus, vecmax(v(xplus.fa)))
let bottom_xplus = min(bottom_xplus, vecmin(v(xplus.fa)))
let top_xplus = max(top_xplus, vecmax(v(xplus.fb)))
let bottom_xplus = min(bottom_xplus, vecmin(v(xplus.fb)))
let top_xplus = max(top_xplus, vecmax(v(xplus.sa1)))
let bottom_xplus = min(bottom_xplus, vecmin(v(xplus.sa1)))
let top_xplus = max(top_xplus, vecmax(v(xplus.sa2)))
let bottom_xplus = min(bottom_xplus, vecmin(v(xplus.sa2)))
let top_xplus = max(top_xplus, vecmax(v(xplus.sb1)))
let bottom_xplus = min(bottom_xplus, vecmin(v(xplus.sb1)))
let top_xplus = max(top_xplus, vecmax(v(xplus.sb2)))
let bottom_xplus = min(bottom_xplus, vecmin(v(xplus.sb2)))
let top_xminus = vecmax(v(xminus.a))
let bottom_xminus = vecmin(v(xminus.a))
let top_xminus = max(top_xminus, vecmax(v(xminus.b)))
let bottom_xminus = min(bottom_xminus, vecmin(v(xminus.b)))
let top_xminus = max(top_xminus, vecmax(v(xminus.fa)))
let bottom_xminus = min(bottom_xminus, vecmin(v(xminus.fa)))
let top_xminus = max(top_xminus, vecmax(v(xminus.fb)))
let bottom_xminus = min(bottom_xminus, vecmin(v(xminus.fb)))
let top_xminus = max(top_xminus, vecmax(v(xminus.sa1)))
let bottom_xminus = min(bottom_xminus, vecmin(v(xminus.sa1)))
let top_xminus = max(top_xminus, vecmax(v(xminus.sa2)))
let bottom_xminus = min(bottom_xminus, vecmin(v(xminus.sa2)))
let top_xminus = max(top_xminus, vecmax(v(xminus.sb1)))
let bottom_xminus = min(bottom_xminus, vecmin(v(xminus.sb1)))
let top_xminus = max(top_xminus, vecmax(v(xminus.sb2)))
let bottom_xminus = min(bottom_xminus, vecmin(v(xminus.sb2)))
let rails_ok = (top_xplus lt 1.6)*(bottom_xplus gt -0.2)*(top_xminus lt 1.6)*(bottom_xminus gt -0.2)
print rails_ok
let zplus = vector(5)
let zminus = vector(5)
let xplus = vector(5)
let xminus = vector(5)
meas tran zp0 find i(vzp) at=13u
meas tran zp1 find i(vzp) at=18u
meas tran zp2 find i(vzp) at=23u
meas tran zp3 find i(vzp) at=28u
meas tran zp4 find i(vzp) at=33u
meas tran zm0 find i(vzm) at=13u
meas tran zm1 find i(vzm) at=18u
meas tran zm2 find i(vzm) at=23u
meas tran zm3 find i(vzm) at=28u
meas tran zm4 find i(vzm) at=33u
meas tran xp0 find i(vxp) at=13u
meas tran xp1 find i(vxp) at=18u
meas tran xp2 find i(vxp) at=23u
meas tran xp3 find i(vxp) at=28u
meas tran xp4 find i(vxp) at=33u
meas tran xm0 find i(vxm) at=13u
meas tran xm1 find i(vxm) at=18u
meas tran xm2 find i(vxm) at=23u
meas tran xm3 find i(vxm) at=28u
meas tran xm4 find i(vxm) at=33u
let zplus[0] = zp0
let zplus[1] = zp1
let zplus[2] = zp2
let zplus[3] = zp3
let zplus[4] = zp4
let zminus[0] = zm0
let zminus[1] = zm1
let zminus[2] = zm2
let zminus[3] = zm3
let zminus[4] = zm4
let xplus[0] = xp0
let xplus[1] = xp1
let xplus[2] = xp2
let xplus[3] = xp3
let xplus[4] = xp4
let xminus[0] = xm0
let xminus[1] = xm1
let xminus[2] = xm2
let xminus[3] = xm3
let xminus[4] = xm4
let alpha_plus = (zplus[4] - zplus[0])/(xplus[4] - xplus[0])
let alpha_minus = -(zminus[4] - zminus[0])/(xminus[4] - xminus[0])
let alpha_plus_min = alpha_plus
let alpha_plus_max = alpha_plus
let alpha_minus_min = alpha_minus
let alpha_minus_max = alpha_minus
let k = 1
while k < 5
  let chord = (zplus[k] - zplus[k-1])/(xplus[k] - xplus[k-1])
  if chord < alpha_plus_min
    let alpha_plus_min = chord
  end
  if chord > alpha_plus_max
    let alpha_plus_max = chord
  end
  let chord = -(zminus[k] - zminus[k-1])/(xminus[k] - xminus[k-1])
  if chord < alpha_minus_min
    let alpha_minus_min = chord
  end
  if chord > alpha_minus_max
    let alpha_minus_max = chord
  end
  let k = k + 1
end
print alpha_plus alpha_plus_min alpha_plus_max alpha_minus alpha_minus_min alpha_minus_max
.endc
.end
