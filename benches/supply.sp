ota_fc supply and common-mode rejection at 1 MHz in unity feedback

* Three blocks: an input ripple for the closed-loop gain, a VDD ripple, and a ripple on both inputs
vdd_gain vdd_gain 0 {vdd}
vin_gain in_gain 0 dc {vicm} ac 1
xgain vdd_gain 0 in_gain inn_gain out_gain ota_fc
vshift_gain out_gain inn_gain {vocm - vicm}

vdd_supply vdd_supply 0 dc {vdd} ac 1
vin_supply in_supply 0 {vicm}
xsupply vdd_supply 0 in_supply inn_supply out_supply ota_fc
vshift_supply out_supply inn_supply {vocm - vicm}

vdd_common vdd_common 0 {vdd}
vin_common in_common 0 dc {vicm} ac 1
xcommon vdd_common 0 in_common inn_common out_common ota_fc
vshift_common out_common shifted_common {vocm - vicm}
vripple_common inn_common shifted_common dc 0 ac 1

.control
ac lin 1 1meg 1meg

* Refer each ripple at OUT to the input through the closed-loop gain
let psrr_1m_db = db(v(out_gain)) - db(v(out_supply))
let cmrr_1m_db = db(v(out_gain)) - db(v(out_common))
print psrr_1m_db cmrr_1m_db
.endc

.end
