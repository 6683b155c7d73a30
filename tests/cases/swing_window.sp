* Stand-in for ota_fc in the swing bench: a gain of 1000 while OUT is within about 0.45 V to 1.45 V and OUTER outside
* Its gain is OUTER + (1000 - OUTER) (tanh((x + 0.5m) / 10u) - tanh((x - 0.5m) / 10u)) / 2 of x = INP - INN,
* so the gain turns within about 10 mV of OUT. tests/test_benches.py puts a number in place of OUTER.
.param outer=OUTER
.subckt ota_fc VDD VSS INP INN OUT
bout OUT VSS V = 0.95 + {outer} * (V(INP) - V(INN)) + (1000 - {outer}) * 5u * (ln(cosh((V(INP) - V(INN) + 0.5m) / 10u)) - ln(cosh((V(INP) - V(INN) - 0.5m) / 10u)))
.ends ota_fc
