* a resistive divider from {vdd}, for the runner's test
V1 a 0 {vdd}
R1 a b 1k
R2 b 0 3k
.control
op
let half_v = v(b)
print half_v
meas dc never find v(b) when v(b)=1
.endc
.end
