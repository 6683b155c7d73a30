* Stand-in for ota_fc in the loop bench: 70 dB with poles at 10 kHz and 60 MHz, ideal output
.subckt ota_fc VDD VSS INP INN OUT
gfirst VSS first INP INN 1m
rfirst first VSS 3.1622777meg
cfirst first VSS {1 / (6.283185307179586 * 10k * 3.1622777meg)}
esecond drive VSS first VSS 1
rsecond drive second 1k
csecond second VSS {1 / (6.283185307179586 * 60meg * 1k)}
eout OUT VSS second VSS 1
.ends ota_fc
