* Stand-in for ota_fc whose F2 impedance rises before it falls: 1 kohm in series with 15.9 uH, across 1.59 pF
.subckt ota_fc VDD VSS INP INN OUT
eamp OUT VSS INP INN 1000
rfold F2 FL 1k
lfold FL VSS 15.9155u
cfold F2 VSS 1.59155p
.ends ota_fc
