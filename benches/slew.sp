ota_fc slew rate of a large step in unity feedback

vdd vdd 0 {vdd}
vinp inp 0 pulse({vicm - 0.15} {vicm + 0.15} 1u 1n 1n 4u 10u)
xdut vdd 0 inp inn out ota_fc
vshift out inn {vocm - vicm}

.control
tran 2n 10u 0 2n

* Time each edge of OUT between 20 % and 80 % of its settled swing
meas tran out_low find v(out) at=0.95u
meas tran out_high find v(out) at=4.95u
let step = out_high - out_low
let rise_20 = out_low + 0.2 * step
let rise_80 = out_low + 0.8 * step
let fall_20 = out_high - 0.2 * step
let fall_80 = out_high - 0.8 * step
meas tran rise_start when v(out)=$&rise_20 rise=1 td=1u
meas tran rise_end when v(out)=$&rise_80 rise=1 td=1u
meas tran fall_start when v(out)=$&fall_20 fall=1 td=5u
meas tran fall_end when v(out)=$&fall_80 fall=1 td=5u
let slew_rise_vus = 0.6 * step / (rise_end - rise_start) / 1e6
let slew_fall_vus = 0.6 * step / (fall_end - fall_start) / 1e6
let slew_vus = slew_rise_vus
if slew_fall_vus lt slew_rise_vus
  let slew_vus = slew_fall_vus
end
print slew_vus slew_rise_vus slew_fall_vus
.endc

.end
