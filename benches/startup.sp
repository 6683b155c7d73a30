ota_fc start-up from a discharged supply and from zero bias current

* Supply, at full from the start or ramping from 0 V, as each run below sets it. The three start-ups run one
* after another on one copy of the block, because three copies in one run took six to seven times as long
* per time point as one copy.
.param start={vdd} ramp=1u full=0
vsupply vdd 0 pwl(0 {start} {ramp} {vdd})

* Block in unity feedback, inputs at vicm and OUT shifted by vocm - vicm
vcm cm 0 {vicm}
xblock vdd 0 cm inn out ota_fc
vshift out inn {vocm - vicm}

* Give the output a path to ground, because OUT and INN float near zero supply and the time step collapsed there
rleak out 0 1g

* Hold the beta-multiplier at zero current until the transient starts. On a discharged supply this holds VP
* and VN at the 0 V that they have anyway.
.ic v(xblock.vp)={start} v(xblock.xbias.vn)=0

* Force a time point at least every 200 ns for 40 us after the supply is full, where the settle figures are
* read, with the corners of a pulse that drives nothing. Elsewhere the step may grow to 10 us, so a start-up
* that ends later than that can read up to 10 us late.
vsample sample 0 pulse(0 1 {full} 200n 200n 200n 800n 50)

.control
* Take the running supply current and output from the operating point at full supply
op
let run_idd = -i(vsupply)
let run_out = v(out)
set run_idd = "$&run_idd"
set run_out = "$&run_out"
let run_idd_ua = 1e6 * $run_idd
print run_idd_ua

* Start at full supply from zero bias current
tran 20n 1.04m 0 10u

* Report when the supply current is back within 5 % of the running value for good, at the first sample
* after the last one outside; a current still outside at the end reads about a second late
let band = 0.05 * $run_idd
let late = vecmax(time * (abs(-i(vsupply) - $run_idd) gt band))
let back = vecmin(time + (time le late))
let settle_zero_us = abs(1e6 * back * (back gt 0))
print settle_zero_us

* Keep the distance of OUT from its running value at the end
let error = abs(v(out)[length(time) - 1] - $run_out)
set error_zero = "$&error"

* Ramp the supply from 0 V in 1 us
alterparam start=0
alterparam full=1u
reset
tran 20n 1.04m 0 10u

* Measure as above, from the end of the ramp
let band = 0.05 * $run_idd
let late = vecmax(time * (abs(-i(vsupply) - $run_idd) gt band))
let back = vecmin(time + (time le late)) - 1u
let settle_fast_us = abs(1e6 * back * (back gt 0))
print settle_fast_us
let error = abs(v(out)[length(time) - 1] - $run_out)
set error_fast = "$&error"

* Ramp the supply from 0 V in 1 ms
alterparam ramp=1m
alterparam full=1m
reset
tran 20n 1.04m 0 10u

* Measure as above, from the end of the ramp
let band = 0.05 * $run_idd
let late = vecmax(time * (abs(-i(vsupply) - $run_idd) gt band))
let back = vecmin(time + (time le late)) - 1m
let settle_slow_us = abs(1e6 * back * (back gt 0))
print settle_slow_us
let error = abs(v(out)[length(time) - 1] - $run_out)

* Report the largest distance of an output from its running value at the end
compose errors values $error_zero $error_fast $&error
let out_error_mv = 1e3 * vecmax(errors)
print out_error_mv
.endc

.end
