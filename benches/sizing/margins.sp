* DDCC headroom across the allpass swing: saturation margins of the tails and the native pairs
* Y1 = VCM + vd/2 and Y2 = Y3 = VCM - vd/2, vd ramping over +-225 mV at common modes
* 0.7, 0.45 and 0.95 V in turn, as in benches/ddcc_pair.sp. Each margin is the least
* Vds - Vdsat of the first device of a pair and of its tail over one common mode.
* VDD, the mid-rail and IBIAS rise from zero in 1 us and settle until 5 us first.
Vdd vdd 0 pwl(0 0 1u {vdd})
Vcm cm 0 pwl(0 0 1u 0.7 5u 0.7 25u 0.7 30u 0.45 50u 0.45 60u 0.95 80u 0.95)
Vd d 0 pwl(5u 0 10u -0.225 20u 0.225 25u 0 30u 0 35u -0.225 45u 0.225 50u 0 60u 0 65u -0.225 75u 0.225 80u 0)
E1 y1 cm d 0 0.5
E2 y2 cm d 0 -0.5
Ib ibias 0 pwl(0 0 1u {ibias})
Xdut vdd 0 ibias y1 y2 y2 x z {cell}
{load}
Vz z cm 0
* Convergence aid: the operating point goes straight to source stepping in 200 fixed steps,
* which ramps the supplies as at power-up. A direct attempt, gmin stepping, a shunt at every
* node or adaptive source stepping can take the kit's xhigh_po body expression far outside
* the supply, where it overflows or settles on a false solution.
.option gminsteps=0 itl1=500 noopiter srcsteps=200

.control
save all @m.xdut.xta1_0.msky130_fd_pr__{tail_model}[vds] @m.xdut.xta1_0.msky130_fd_pr__{tail_model}[vdsat]
+ @m.xdut.xta2_0.msky130_fd_pr__{tail_model}[vds] @m.xdut.xta2_0.msky130_fd_pr__{tail_model}[vdsat]
+ @m.xdut.xm1_0.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xm1_0.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xm2_0.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xm2_0.msky130_fd_pr__nfet_03v3_nvt[vdsat]
tran 20n 80u 0 10n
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
let t1 = @m.xdut.xta1_0.msky130_fd_pr__{tail_model}[vds] - @m.xdut.xta1_0.msky130_fd_pr__{tail_model}[vdsat]
let t2 = @m.xdut.xta2_0.msky130_fd_pr__{tail_model}[vds] - @m.xdut.xta2_0.msky130_fd_pr__{tail_model}[vdsat]
let n1 = @m.xdut.xm1_0.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xdut.xm1_0.msky130_fd_pr__nfet_03v3_nvt[vdsat]
let n2 = @m.xdut.xm2_0.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xdut.xm2_0.msky130_fd_pr__nfet_03v3_nvt[vdsat]
meas tran t1_450 min t1 from=30u to=50u
meas tran t2_450 min t2 from=30u to=50u
meas tran t1_950 min t1 from=60u to=80u
meas tran t2_950 min t2 from=60u to=80u
meas tran n1_450 min n1 from=30u to=50u
meas tran n2_450 min n2 from=30u to=50u
meas tran n1_950 min n1 from=60u to=80u
meas tran n2_950 min n2 from=60u to=80u
let tail_margin_450_mv = 1000*min(t1_450, t2_450)
let tail_margin_950_mv = 1000*min(t1_950, t2_950)
let native_margin_450_mv = 1000*min(n1_450, n2_450)
let native_margin_950_mv = 1000*min(n1_950, n2_950)
print tail_margin_450_mv tail_margin_950_mv native_margin_450_mv native_margin_950_mv
.endc
.end
