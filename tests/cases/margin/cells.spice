* margin case: a cut-down OTA as Magic extracts it, renumbered, most devices with drain and source swapped
.subckt ota VDD VSS INP INN OUTP OUTN IREF CMFB CMBIAS
X0 VDD IREF tail VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X1 tail INP fn VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X2 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=0 ps=0 w=10 l=4
X3 fn vbnc OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X4 tail IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X5 VSS CMFB fn VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29
+ ps=2.58 w=1 l=8
Cw0 CMFB fn 6.63874e-15
Cw1 tail VDD 1.7351e-16
.ends ota
