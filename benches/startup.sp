ota_fc start-up from a discharged supply and from zero bias current

* Supplies: ramps of 1 us and 1 ms from 0 V, and one at full from the start
vfast vdd_fast 0 pwl(0 0 1u {vdd})
vslow vdd_slow 0 pwl(0 0 1m {vdd})
vzero vdd_zero 0 {vdd}

* Three blocks in unity feedback, inputs at vicm and OUT shifted by vocm - vicm
vcm cm 0 {vicm}
xfast vdd_fast 0 cm inn_fast out_fast ota_fc
vshift_fast out_fast inn_fast {vocm - vicm}
xslow vdd_slow 0 cm inn_slow out_slow ota_fc
vshift_slow out_slow inn_slow {vocm - vicm}
xzero vdd_zero 0 cm inn_zero out_zero ota_fc
vshift_zero out_zero inn_zero {vocm - vicm}

* Give each output a path to ground, because OUT and INN float near zero supply and the time step collapsed there
rleak_fast out_fast 0 1g
rleak_slow out_slow 0 1g
rleak_zero out_zero 0 1g

* Hold the third block's beta-multiplier at zero current until the transient starts
.ic v(xzero.vp)={vdd} v(xzero.xbias.vn)=0

* Put 0.1 fF from every node to ground, because the nodes of two blocks near zero supply collapsed the time step
.options cshunt=1e-16

.control
* Take the running supply current and output from the operating point at full supply
op
let run_idd = -i(vzero)
let run_out = v(out_zero)
set run_idd = "$&run_idd"
set run_out = "$&run_out"

tran 20n 1.04m 0 200n

* Report when each supply current is back within 5 % of the running value for good, at the first sample
* after the last one outside; a current still outside at the end reads about a second late
let band = 0.05 * $run_idd
let late_fast = vecmax(time * (abs(-i(vfast) - $run_idd) gt band))
let late_slow = vecmax(time * (abs(-i(vslow) - $run_idd) gt band))
let late_zero = vecmax(time * (abs(-i(vzero) - $run_idd) gt band))
let back_fast = vecmin(time + (time le late_fast)) - 1u
let back_slow = vecmin(time + (time le late_slow)) - 1m
let back_zero = vecmin(time + (time le late_zero))
let settle_fast_us = abs(1e6 * back_fast * (back_fast gt 0))
let settle_slow_us = abs(1e6 * back_slow * (back_slow gt 0))
let settle_zero_us = abs(1e6 * back_zero * (back_zero gt 0))

* Report the largest distance of an output from its running value at the end
let last = length(time) - 1
let error_fast = abs(v(out_fast)[last] - $run_out)
let error_slow = abs(v(out_slow)[last] - $run_out)
let error_zero = abs(v(out_zero)[last] - $run_out)
compose errors values $&error_fast $&error_slow $&error_zero
let out_error_mv = 1e3 * vecmax(errors)
let run_idd_ua = 1e6 * $run_idd
print run_idd_ua settle_fast_us settle_slow_us settle_zero_us out_error_mv
.endc

.end
