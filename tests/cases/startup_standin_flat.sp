* Flat stand-in for ota_fc in the start-up bench, as an extraction names it: the bias cell's VN is xbias_vn
* The same RC of 2 us from VDD as startup_standin.sp, with the bias cell's inner net at the top level.
.subckt ota_fc VDD VSS INP INN OUT
rcharge VDD xbias_vn 2meg
ccharge xbias_vn VSS 1p
gdraw VDD VSS xbias_vn VSS 100u
rvp vp VSS 1meg
eout OUT VSS VALUE={V(INP) + vocm - vicm}
.ends ota_fc
