* Stand-in for ota_fc in the noise bench: a noiseless amplifier of gain 1e6 behind 10 kohm at INP
.subckt ota_fc VDD VSS INP INN OUT
rseries INP gate 10k
eamp OUT VSS gate INN 1e6
.ends ota_fc
