ota_fc input offset in unity feedback, one mismatch sample a run

vdd vdd 0 {vdd}
vinp inp 0 {vicm}
xdut vdd 0 inp inn out ota_fc
vshift out inn {vocm - vicm}

.control
op

* The offset is INP - INN at the operating point, which unity feedback makes vocm - OUT
let vos_mv = 1e3 * (v(inp) - v(inn))
print vos_mv
.endc

.end
