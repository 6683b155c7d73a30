* Stand-in for ota_fc in the report's pole runs: F2 is 10 kohm with 1 pF, X is 0.5 mS with 2 pF
* The five cells come first, the first three with nodes F2 and X of their own, which the injected source must miss
.subckt ota_fc_pair INP INN D1 F2 TAIL VSS
rpair F2 VSS 1k
.ends ota_fc_pair

.subckt ota_fc_nfold F1 F2 X OUT VBN VBN2 VSS
rnfold X VSS 1k
.ends ota_fc_nfold

.subckt ota_fc_pload TAIL VP X OUT VBP2 VDD VSS
rpload X VDD 1k
.ends ota_fc_pload

.subckt ota_fc_bias VP VBN VBN2 VBP2 VDD VSS
rbias VP VDD 1k
.ends ota_fc_bias

.subckt ota_fc_cap OUT VSS
rcap OUT VSS 1k
.ends ota_fc_cap

.subckt ota_fc VDD VSS INP INN OUT
eamp OUT VSS INP INN 1000
rfold F2 VSS 10k
cfold F2 VSS 1p
gmirror X VDD X VDD 0.5m
cmirror X VDD 2p
.ends ota_fc
