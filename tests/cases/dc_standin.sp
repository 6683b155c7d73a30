* Stand-in for ota_fc in the dc bench: 10 kohm from VDD to VSS and an ideal amplifier
.subckt ota_fc VDD VSS INP INN OUT
rload VDD VSS 10k
eamp OUT VSS INP INN 1e6
.ends ota_fc
