* Node capacitance case
.subckt ota_fc VDD VSS INP INN OUT
X0 OUT vbn2 f2 VSS sky130_fd_pr__nfet_01v8 ad=1.01355 pd=7.28 as=1.01355 ps=7.28 w=6.99 l=0.75
X1 f1 INP tail tail sky130_fd_pr__pfet_01v8 ad=1.0034 pd=7.21 as=1.0034 ps=7.21
+ w=6.92 l=0.5
Cw0 OUT VSS 2e-13
Cw1 OUT f2 1.5e-14
Cw2 OUT VDD 5f
Cw3 f2 VSS 4e-15
Cw4 f2 tail 2.5e-15
Cw5 tail f2 1e-15
Cw6 tail VSS 3e-15
Cw7 f1 VSS 6e-15
Cw8 f1 f2 2e-15
Cw9 x xpload_s1 8e-15
Cw10 x VDD 1.2e-14
Cw11 xpload_s1 VDD 7e-15
Cw12 xpload_s2 OUT 9e-15
Cw13 xPLOAD_S2 VDD 1fF
Cw14 INP INN 3e-15
.ends ota_fc
