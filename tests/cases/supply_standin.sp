* Stand-in for ota_fc in the supply bench: differential gain 1000, 0.01 from VDD and 0.1 from the
* input common mode, so PSRR is 100 dB and CMRR 80 dB
.subckt ota_fc VDD VSS INP INN OUT
eout OUT VSS VALUE={1000 * (V(INP) - V(INN)) + 0.01 * V(VDD) + 0.1 * (V(INP) + V(INN)) / 2}
.ends ota_fc
