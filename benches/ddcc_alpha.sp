* DDCC current transfer from X to Z over +-25 uA, Z+ and Z- cells
* alpha is the chord slope of the Z current against the X current, both
* taken as current out of the pin, over five points from -25 to +25 uA;
* the Z- cell's slope is negated so that both read +1. The X current is a slow
* ramp from the operating point at zero, because an operating point sought with
* 25 uA forced into X can settle on a false solution with nodes outside the
* supply; 4 pF on X keeps the loop compensated and takes no current worth the name.
Vdd vdd 0 {vdd}
Vcm cm 0 0.7
Ibp ibp 0 1.5u
Ibm ibm 0 1.5u
Xplus vdd 0 ibp cm cm cm xp zp ddcc
Xminus vdd 0 ibm cm cm cm xm zm ddcc_minus
Cxp xp cm 4p
Cxm xm cm 4p
* -27.5 to +27.5 uA at 2.5 uA/us: -25, -12.5, 0, 12.5 and 25 uA at 8, 13, 18, 23 and 28 us
Ixp xp cm pwl(0 0 1u 0 7u -27.5u 29u 27.5u 34u 0)
Ixm xm cm pwl(0 0 1u 0 7u -27.5u 29u 27.5u 34u 0)
Vzp zp cm 0
Vzm zm cm 0
* Convergence aid: the operating point skips the direct attempt and goes to source stepping, which
* ramps the supplies as at power-up. A direct attempt, gmin stepping or a shunt at every node can
* settle this circuit on a false solution of the kit's models with nodes outside
* the supply (the xhigh_po body turns negative far outside it).
.option gminsteps=0 itl1=500 noopiter

.control
tran 10n 34u 0 50n
let zplus = vector(5)
let zminus = vector(5)
meas tran zp0 find i(vzp) at=8u
meas tran zp1 find i(vzp) at=13u
meas tran zp2 find i(vzp) at=18u
meas tran zp3 find i(vzp) at=23u
meas tran zp4 find i(vzp) at=28u
meas tran zm0 find i(vzm) at=8u
meas tran zm1 find i(vzm) at=13u
meas tran zm2 find i(vzm) at=18u
meas tran zm3 find i(vzm) at=23u
meas tran zm4 find i(vzm) at=28u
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
let alpha_plus = (zplus[4] - zplus[0])/50u
let alpha_minus = -(zminus[4] - zminus[0])/50u
let alpha_plus_min = alpha_plus
let alpha_plus_max = alpha_plus
let alpha_minus_min = alpha_minus
let alpha_minus_max = alpha_minus
let k = 1
while k < 5
  let chord = (zplus[k] - zplus[k-1])/12.5u
  if chord < alpha_plus_min
    let alpha_plus_min = chord
  end
  if chord > alpha_plus_max
    let alpha_plus_max = chord
  end
  let chord = -(zminus[k] - zminus[k-1])/12.5u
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
