* DDCC current transfer from X to Z over +-25 uA, Z+ and Z- cells
* alpha is the chord slope of the Z current against the X current, both
* taken as current out of the pin, over five operating points from -25 to
* +25 uA; the Z- cell's slope is negated so that both read +1
Vdd vdd 0 {vdd}
Vcm cm 0 0.7
Ibp vdd ibp 0
Ibm vdd ibm 0
Irp ibp 0 1.5u
Irm ibm 0 1.5u
Xplus vdd 0 ibp cm cm cm xp zp ddcc
Xminus vdd 0 ibm cm cm cm xm zm ddcc_minus
Ixp xp cm dc 0
Ixm xm cm dc 0
Vzp zp cm 0
Vzm zm cm 0

.control
let ix = vector(5)*12.5u - 25u
let zplus = vector(5)
let zminus = vector(5)
let k = 0
while k < 5
  alter ixp dc = ix[k]
  alter ixm dc = ix[k]
  op
  let zplus[k] = i(vzp)
  let zminus[k] = i(vzm)
  let k = k + 1
end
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
