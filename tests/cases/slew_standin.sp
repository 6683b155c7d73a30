* Stand-in for ota_fc in the slew bench: 10 mS into 2 pF, limited to +-100 uA, so it slews at 50 V/us
.subckt ota_fc VDD VSS INP INN OUT
bcurrent VSS OUT I = 100u * tanh(10m * (V(INP) - V(INN)) / 100u)
cload OUT VSS 2p
.ends ota_fc
