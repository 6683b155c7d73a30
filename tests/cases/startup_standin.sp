* Stand-in for ota_fc in the start-up bench: its supply current follows an RC of 2 us from VDD
* VN charges from VDD through 2 meg into 1 pF, the block draws 100 uA per volt of VN, and OUT
* follows INP shifted by vocm - vicm. VP is only there for the bench's initial condition.
.subckt ota_fc VDD VSS INP INN OUT
rcharge VDD VN 2meg
ccharge VN VSS 1p
gdraw VDD VSS VN VSS 100u
rvp VP VSS 1meg
eout OUT VSS VALUE={V(INP) + vocm - vicm}
.ends ota_fc
