* Stand-in for ota_fc in the swing bench whose gain never falls within the sweep
.subckt ota_fc VDD VSS INP INN OUT
eout OUT VSS INP INN 10
.ends ota_fc
