* Stand-in for ota_fc in the offset bench: gain 1e6 with 2 mV of offset at its input
.subckt ota_fc VDD VSS INP INN OUT
eout OUT VSS VALUE={1e6 * (V(INP) - V(INN) - 2m)}
.ends ota_fc
