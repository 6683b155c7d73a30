* Stand-in for ota_fc in the report's noise run: 10 kohm in series from INP to a noiseless follower,
* and two 60 kohm fingers from its input to VSS
.subckt ota_fc VDD VSS INP INN OUT
rseries INP gate 10k
rshunt_0 gate VSS 60k
rshunt_1 gate VSS 60k
eamp OUT VSS gate INN 1e6
.ends ota_fc
