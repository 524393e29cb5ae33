* Supply current of the biquad: the operating-point current out of VDD at 1.4 V
* idd_ua is printed as a positive number in uA, with the inputs at VCM and the IBIAS
* reference (1.5 uA for each of the three DDCCs) drawn from VDD, so it counts.
Vdd vdd 0 {vdd}
Vcm vcm 0 0.7
Ib ibias 0 4.5u
Xb vdd 0 vcm ibias vcm vcm vcm p vout1 vout2 vout3 vout4 iout biquad
Vout iout vcm 0
* Convergence aid: the operating point goes straight to source stepping, and the first
* stage of each DDCC starts near its levels; direct attempts and gmin stepping can end
* on a false solution of the kit's xhigh_po model far outside the supply.
.option gminsteps=0 itl1=500 noopiter srcsteps=200
.nodeset v(xb.xd1.a)=0.62 v(xb.xd1.b)=0.62 v(xb.xd1.ca)=0.62 v(xb.xd2.a)=0.62 v(xb.xd2.b)=0.62 v(xb.xd2.ca)=0.62
+ v(xb.xd3.a)=0.62 v(xb.xd3.b)=0.62 v(xb.xd3.ca)=0.62

.control
op
let idd_ua = -i(vdd)*1e6
let vout1_mv = (v(vout1) - v(vcm))*1000
let vout2_mv = (v(vout2) - v(vcm))*1000
let rails_ok = (v(xb.xd1.a) lt 1.6)*(v(xb.xd1.a) gt -0.2)*(v(xb.xd2.a) lt 1.6)*(v(xb.xd2.a) gt -0.2)*(v(xb.xd3.a) lt 1.6)*(v(xb.xd3.a) gt -0.2)
print idd_ua vout1_mv vout2_mv rails_ok
.endc
.end
