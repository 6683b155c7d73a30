ota_fc supply current at its operating point

vdd vdd 0 {vdd}
vinp inp 0 {vicm}
xdut vdd 0 inp inn out ota_fc
vshift out inn {vocm - vicm}

.control
op
let idd_ua = -1e6 * i(vdd)
print idd_ua
.endc

.end
