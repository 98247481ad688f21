* hand-written: an ota and an integrator1 with Cs of three units a side, in the ways netlists write them
.subckt ota VDD VSS INP INN OUTP OUTN IREF CMFB CMBIAS
X1 INP VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
.ends
.subckt integrator1 VDD VSS INP INN VREFP VREFN VCMI VOCM IREF PHI1 PHI1B PHI2 PHI2B PHI1E PHI1EB PHI2E PHI2EB D OUTP OUTN
X1 csp_t csp_b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X2 csp_t csp_b sky130_fd_pr__cap_mim_m3_1 l=6.92
+ w=6.92
XCSP3 csp_b csp_t sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
X4 csn_t csn_b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92 m=2
X5 csn_t csn_b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X6 sump OUTP sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X7 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
* X8 csp_t csp_b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
C1 csp_t csp_b 4.4e-14
.ends
