* two stages of the core in the schematic's form, the second without its clamp
.subckt core_stage vmon q vr vb vbp clri byp pdi vdd vss ncc=24
xcc g vmon sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult={ncc} m={ncc}
xmn a g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 mult=2 m=2
xmr vr vr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 mult=2 m=2
xpk a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 mult=10 m=10
xna a b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpb b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
xnb b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcl vss pdi a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
xnc b clri vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xpau a pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends core_stage

.subckt open_stage vmon q vr vb vbp clri byp pdi vdd vss
xmn a g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 mult=2 m=2
xpk a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 mult=10 m=10
xna a b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpb b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
xnb b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends open_stage

.subckt sentad_core vmon q0 q1 q2 q3 vr1 vr2 vr3 vr4 vb1 vb2 vb3 vb4 vbp clri byp pdi vdd vss
xs1 vmon q0 vr1 vb1 vbp clri byp pdi vdd vss core_stage ncc=24
xs2 vmon q1 vr2 vb2 vbp clri byp pdi vdd vss open_stage
.ends sentad_core
