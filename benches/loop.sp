ota_fc loop gain in unity feedback, broken by a Tian probe

vdd vdd 0 {vdd}
vinp inp 0 {vicm}
xdut vdd 0 inp inn out ota_fc

* One loop from OUT to INN: the vocm - vicm shift in series with the probe, and no other feedback
vshift out x {vocm - vicm}
vprobe inn x dc 0 ac 1
iprobe 0 x dc 0 ac 0

.control
* Inject a voltage, then a current, at the same point
ac dec 40 1 1g
let volt_x = v(x)
let volt_i = i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1g

* Combine the two runs into the loop gain, positive at DC for negative feedback
let cross = 2 * (ac1.volt_x * i(vprobe) - ac1.volt_i * v(x)) + ac1.volt_x + i(vprobe)
let loop_gain = -cross / (1 + cross)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)

* Write the loop gain curve for msizer report
set wr_singlescale
wrdata loop_curve.txt loop_db loop_phase

* Measure the gain at 10 Hz, the unity-gain frequency and the phase margin
meas ac gain_at_10 find loop_db at=10
meas ac unity when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity
let gain_db = gain_at_10
let ugf_mhz = unity / 1e6
let pm_deg = 180 + phase_at_unity
print gain_db ugf_mhz pm_deg
.endc

.end
