.subckt core_stage vmon q vr vb vbp clri byp pdi vdd vss ncc=24 ndiv=1 ncf=1 n=1 lrg=68

* coupling and divider
* Cc, Cdiv and Cf are counts of one 3 x 3 um MIM unit, drawn as one array
xcc g vmon sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult={ncc} m={ncc}
xcdiv g vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult={ndiv} m={ndiv}

* gate resistor
xrg1 vb rg1 vss sky130_fd_pr__res_high_po_0p35 l={lrg}
xrg2 rg1 rg2 vss sky130_fd_pr__res_high_po_0p35 l={lrg}
xrg3 rg2 g vss sky130_fd_pr__res_high_po_0p35 l={lrg}

* sense and replica
* 4 um2 each for a 2.4 mV pair offset, two fingers each so the pair is drawn ABBA.
* The long channel also lifts VR, which keeps the trim sink saturated at code 15.
xmn a g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=2 m=2
xmr vr vr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=2 m=2
xpr vr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10

* level shift
* 132 kohm gives 0.13 V at 1 uA (code 8), which centres the drawn core's thresholds
xrsh1 vr rsh1 vss sky130_fd_pr__res_high_po_0p35 l=66
xrsh2 rsh1 vb vss sky130_fd_pr__res_high_po_0p35 l=66

* noise filter
* The standing n x 50 nA of the mirror output against its return leg flows
* through R_G and R_sh, so both legs are sized for area (2 um2 NMOS, 16 um2 PMOS)
* and n stays at 2 or less.
xcf f vmon sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult={ncf} m={ncf}
xpf f vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd f f vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo g f vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={n} m={n}

* return leg
xpo g vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={n} m={n}

* latch
* the keeper alone pulls a up. Without a series switch it stays saturated in both
* states, and the shared vbp line sees no step when a stage sets.
xpk a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10
xna a b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.75 um long: shorter raises b sooner at ss_cold, where vdd is lowest, but moves the start of
* regeneration towards the clamp at ff_hot, where it must stay 0.25 V below with three sigma
xpb b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.6 x 0.3 um so that its offset, 17 mV sigma in the kit against 55 mV at 0.42 x 0.15 um, keeps
* the start of regeneration 0.25 V below the clamp at ff_hot with three sigma of mismatch
xnb b a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.17 as=0.17 pd=1.78 ps=1.78

* clamp on a
* takes the keeper current at rest so a sits near 1.1 V instead of vdd. A keeper left
* in triode couples its gate charge into vbp and slows the latch. Off in power-down.
xcl vss pdi a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clear
xnc b clri vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output buffer
xpq1 qb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnq1 qb b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpq2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq2 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bypass switch
xsw g byp vb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpy bypb byp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xny bypb byp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdum g bypb g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down
xnpr vr pdi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnpb vb pdi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xppd pdb pdi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnpd pdb pdi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* a is pulled high in power-down because the keeper is off and a floating a draws crowbar current
xpau a pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends core_stage

.subckt sentad_core vmon q0 q1 q2 q3 vr1 vr2 vr3 vr4 vb1 vb2 vb3 vb4 vbp clri byp pdi vdd vss

* stages
* Stages 3 and 4 keep one Cf unit, because the filter node recovers from a
* pulse's falling edge at I_F and a larger Cf left the next, smaller pulse with
* less steal. The MIM divider gives the rest of the ladder. lrg sets tau_G near
* 250 ns at tt.
xs1 vmon q0 vr1 vb1 vbp clri byp pdi vdd vss core_stage ncc=24 ndiv=1 ncf=1 n=1 lrg=68
xs2 vmon q1 vr2 vb2 vbp clri byp pdi vdd vss core_stage ncc=14 ndiv=7 ncf=2 n=1 lrg=88
xs3 vmon q2 vr3 vb3 vbp clri byp pdi vdd vss core_stage ncc=12 ndiv=16 ncf=1 n=2 lrg=58
xs4 vmon q3 vr4 vb4 vbp clri byp pdi vdd vss core_stage ncc=12 ndiv=32 ncf=1 n=2 lrg=17
.ends sentad_core
