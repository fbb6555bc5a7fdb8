* sentad_core, extracted by Magic (stage 1 and its lines only)
.subckt sentad_core vmon q0 q1 q2 q3 vr1 vr2 vr3 vr4 vb1 vb2 vb3 vb4 vbp clri byp pdi vdd vss
X0 xs1_a pdi vss vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 vdd vbp xs1_a vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=4
X2 xs1_a vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=4
X3 xs1_a xs1_g vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X4 vss xs1_g xs1_a vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X5 vdd xs1_a xs1_b vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X6 vss xs1_a xs1_b vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X7 vss xs1_b xs1_a vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X8 vss clri xs1_b vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X9 vdd xs1_pdb xs1_a vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X10 vdd vbp vr1 vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=4
X11 vr1 vr1 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X12 xs1_g vmon sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X13 xs1_g xs1_bypb xs1_g vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=1.0672 ps=9.68 w=0.42 l=0.15
X14 vss xs1_b xs1_qb vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X15 xs2_a xs2_g vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
Cw1 vss xs1_a 4.54557e-15
Cw2 xs1_a xs1_b 3.4002e-16
.ends
