* Stand-in for ota_fc in the swing bench: a gain of 1000 that clips softly between 0.4 V and 1.5 V
* The gain is 1000 sech^2, so it is half its peak where OUT is 0.95 +- 0.55 / sqrt(2)
.subckt ota_fc VDD VSS INP INN OUT
bout OUT VSS V = 0.95 + 0.55 * tanh(1000 * (V(INP) - V(INN) - 0.1m) / 0.55)
.ends ota_fc
