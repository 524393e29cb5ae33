* DDCC Y1 to X follower with its load on X (4 pF, or R4 and stray): supply, branch points, bandwidth and phase
Vdd vdd 0 {vdd}
Vcm cm 0 0.7
Ib ibias 0 {ibias}
Vy1 y1 0 dc 0.7 ac 1
Xdut vdd 0 ibias y1 cm cm x z {cell}
{load}
Vl xl cm 0
Vz z cm 0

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
op
let idd_ua = -i(vdd)*1e6
let x_offset_mv = (v(x)-v(cm))*1000
let z_error_ua = -i(vz)*1e6
print idd_ua x_offset_mv z_error_ua
print v(xdut.a) v(xdut.b) v(xdut.fa) v(xdut.fb) v(xdut.sa1) v(xdut.sb1) v(xdut.xc) v(xdut.xp) v(xdut.vnc) v(xdut.vpc) v(xdut.vnt) v(xdut.vpf)
ac dec 50 1e4 2e9
let phase = 180/pi*cph(v(x))
meas ac bw_hz when vdb(x)=-3.0103
meas ac beta_10khz find vm(x) at=1e4
meas ac beta_phase_tt_deg find phase at=4e6
meas ac beta_phase_ss_deg find phase at=5.4e6
meas ac beta_tt find vm(x) at=4e6
meas ac beta_ss find vm(x) at=5.4e6
* the loop read back from the closed response, beta = T/(1 + T): a second reading of
* the crossover and margin that the opened-loop bench gives
let loop = v(x)/(1 - v(x))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover_closed_hz when loop_db=0
meas ac crossover_closed_phase find loop_phase at=crossover_closed_hz
let phase_margin_closed_deg = 180 + crossover_closed_phase
print phase_margin_closed_deg
let alpha = i(vz)/i(vl)
let alpha_phase = 180/pi*cph(alpha)
meas ac alpha_phase_tt_deg find alpha_phase at=4e6
meas ac alpha_phase_ss_deg find alpha_phase at=5.4e6
.endc
.end
