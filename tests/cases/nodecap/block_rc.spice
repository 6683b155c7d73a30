* Node capacitance case with f2 split by wire resistors
.subckt ota_fc VDD VSS INP INN OUT
X0 OUT vbn2 f2 VSS sky130_fd_pr__nfet_01v8 ad=1.01355 pd=7.28 as=1.01355 ps=7.28 w=6.99 l=0.75
X1 f1 INP tail tail sky130_fd_pr__pfet_01v8 ad=1.0034 pd=7.21 as=1.0034 ps=7.21 w=6.92 l=0.5
R0 f2 f2__1 12.5
R1 f2__1 f2__2 0.8k
Cw0 OUT VSS 2e-13
Cw1 OUT f2__2 1.5e-14
Cw2 OUT VDD 5f
Cw3 f2__1 VSS 4e-15
Cw4 f2 tail 2.5e-15
Cw5 tail f2__2 1e-15
Cw6 tail VSS 3e-15
Cw7 f1 VSS 6e-15
Cw8 f1 f2__1 2e-15
Cw9 f2 f2__2 5e-15
Cw10 x xpload_s1 8e-15
Cw11 x VDD 1.2e-14
Cw12 xpload_s1 VDD 7e-15
Cw13 xpload_s2 OUT 9e-15
Cw14 xpload_s2 VDD 1e-15
.ends ota_fc
