* Extracted core cut down for the model fit tests
* Two C1 units, one C2 unit, R1 in two segments, the lead in two parallel
* segments, a dummy resistor and wiring on a, c and x1.
.subckt biquad_core vdd vss vag bias1 bias2 ib1 ib2 fin out_bp out_lp out_br ocal x1 xs1 x2 xs2 cal done
X1 a vag sky130_fd_pr__cap_mim_m3_1 l=22.31 w=22.31
X2 a vag sky130_fd_pr__cap_mim_m3_1 l=22.31 w=22.31
X3 b lead sky130_fd_pr__cap_mim_m3_1 l=22.31
+ w=22.31
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=22.31 w=22.31
X5 c net_1 vss sky130_fd_pr__res_high_po_0p69 l=84.37
X6 net_1 vag vss sky130_fd_pr__res_high_po_0p69 l=84.37
X7 lead vag vss sky130_fd_pr__res_high_po_5p73 l=13.05
X8 lead vag vss sky130_fd_pr__res_high_po_5p73 l=13.05
X9 vss vss vss sky130_fd_pr__res_high_po_0p69 l=84.37
X10 x1 vag vss sky130_fd_pr__res_high_po_0p69 l=167.89
Cw0 a c 1e-15
Cw1 a vss 2e-15
Cw2 x1 vss 3e-15
Cw3 xs1 vss 4e-15
.ends
