* hand-written extracted integrator: seven Cs units on side P, one written with m=2 and one with its plates
* swapped, side N's units, wiring and an OTA subcell with a unit of its own on nets of the same names

.subckt ota VDD VSS INP INN OUTP OUTN IREF CMFB CMBIAS
X0 csp_t csp_b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
.ends ota

.subckt integrator1 VDD VSS INP INN VREFP VREFN VCMI VOCM IREF PHI1 PHI1B PHI2 PHI2B PHI1E PHI1EB PHI2E PHI2EB D
+ OUTP OUTN
X0 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X1 csp_t csp_b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X2 csp_t csp_b sky130_fd_pr__cap_mim_m3_1 l=6.92
+ w=6.92
X3 csn_t csn_b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X4 csp_t csp_b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92 m=2
X5 csp_b csp_t sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X6 csp_t csp_b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X7 csp_t csp_b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X8 crp_c crp_o sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X9 csp_b PHI1B INP VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X10 VDD VSS sumn sump OUTP OUTN IREF cmfb cmbias ota
Cw0 csp_b csp_t 4.45e-14
Cw1 VSS csp_b 1.62e-14
.ends integrator1
