* DDCC loop gain with the load on X (4 pF, or a resistor and its capacitance), the feedback gate opened at XF
Vdd vdd 0 {vdd}
Vcm cm 0 0.7
Ib ibias 0 {ibias}
Xdut vdd 0 ibias cm cm cm x z xf {cell}
{load}
Vz z cm 0
* DC closed through the inductor, AC opened by it
Lb x xf 1e6
Cb xf xt 1
Vt xt 0 dc 0 ac 1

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
ac dec 50 1e4 2e9
let gain = -v(x)/v(xf)
let gain_db = db(gain)
let gain_phase = 180/pi*cph(gain)
meas ac loop_dc_db find gain_db at=1e4
meas ac crossover_hz when gain_db=0
meas ac crossover_phase find gain_phase at=crossover_hz
let phase_margin_deg = 180 + crossover_phase
print phase_margin_deg
.endc
.end
