* Stand-in for ota_fc in the start-up bench: its supply current follows an RC of 2 us from VDD
* VN charges from VDD through 2 meg into 1 pF inside the bias cell xBIAS, the block draws 100 uA per volt
* of VN, and OUT follows INP shifted by vocm - vicm. VP is only there for the bench's initial condition.
.subckt startup_bias VP VDD VSS
rcharge VDD VN 2meg
ccharge VN VSS 1p
gdraw VDD VSS VN VSS 100u
rvp VP VSS 1meg
.ends startup_bias

.subckt ota_fc VDD VSS INP INN OUT
xBIAS VP VDD VSS startup_bias
eout OUT VSS VALUE={V(INP) + vocm - vicm}
.ends ota_fc
