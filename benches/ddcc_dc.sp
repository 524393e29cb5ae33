* DDCC X offset: every Y at mid-rail, X into 10 kOhm to mid-rail, Z held at mid-rail
* x_offset_mv is V(X) - (V(Y1) - V(Y2) + V(Y3)) of ddcc in mV (row 6); the
* ddcc_minus figure is printed beside it. IBIAS is drawn from VDD.
* The operating point is reached by a supply ramp: VDD, the mid-rail and IBIAS
* rise from zero in 1 us, and the offset is read at 3 us, settled. An operating
* point sought directly can settle on a false solution with nodes outside the
* supply. 4 pF across each load is the X load the cell is compensated for; it
* keeps the loop from ringing through the ramp and changes no DC figure.
Vdd vdd 0 pwl(0 0 1u {vdd})
Vcm cm 0 pwl(0 0 1u 0.7)
Ibp ibp 0 pwl(0 0 1u 1.5u)
Ibm ibm 0 pwl(0 0 1u 1.5u)
Xplus vdd 0 ibp cm cm cm xp zp ddcc
Xminus vdd 0 ibm cm cm cm xm zm ddcc_minus
Rlp xp cm 10k
Rlm xm cm 10k
Clp xp cm 4p
Clm xm cm 4p
Vzp zp cm 0
Vzm zm cm 0
* Convergence aid: the operating point skips the direct attempt and goes to source stepping, which
* ramps the supplies as at power-up. A direct attempt, gmin stepping or a shunt at every node can
* settle this circuit on a false solution of the kit's models with nodes outside
* the supply (the xhigh_po body turns negative far outside it).
.option gminsteps=0 itl1=500 noopiter

.control
tran 10n 3u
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
let offset_p = (v(xp) - v(cm))*1000
let offset_m = (v(xm) - v(cm))*1000
meas tran x_offset_mv find offset_p at=3u
meas tran x_offset_minus_mv find offset_m at=3u
.endc
.end
