* res cell (10 kOhm xhigh_po): value with 0.1 V across at mid-rail
Xres a b 0 res
Va a 0 0.75
Vb b 0 0.65

.control
op
let r = 0.1 / abs(i(va))
let r_kohm = r / 1e3
let r_err_pct = (r / 10e3 - 1) * 100
print r_kohm
print r_err_pct
.endc
.end
