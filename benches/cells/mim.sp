* mim cell (4 pF cap_mim_m3_1 array): capacitance between the plates at 1 MHz
Xmim top bot mim
Vtop top 0 dc 0.7 ac 1
Vbot bot 0 dc 0.7

.control
ac lin 1 1meg 1meg
let c = abs(imag(i(vbot))) / (2 * pi * 1e6)
let c_pf = c * 1e12
let c_err_pct = (c / 4e-12 - 1) * 100
print c_pf
print c_err_pct
.endc
.end
