sentad_core alone, one pulse of each size from a cleared state

.include cells/sentad_core.sp

.param vdd=1.8 vmon=1.8
.option noinit klu itl1=500

xdut vmon q0 q1 q2 q3 vr1 vr2 vr3 vr4 vb1 vb2 vb3 vb4 vbp clri byp pdi vdd vss sentad_core

vdd vdd 0 {vdd}
vss vss 0 0

* unit gate line at 50 nA a unit
ibp vbp 0 200n
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4

* shift current of code 8 (1 uA) into each vr and out of each vb
ibn vdd vbn 50n
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1 vr1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
xsr2 vr2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
xsr3 vr3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
xsr4 vr4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
xsb1 vb1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
xsb2 vb2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
xsb3 vb3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
xsb4 vb4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20

* control lines: clear and bypass for 300 ns before each pulse, the bypass opening
* 100 ns before the latches are released
vclr clr_drive 0 pwl(0n {vdd} 300n {vdd} 301n 0 1020n 0 1021n {vdd} 1320n {vdd} 1321n 0 2040n 0 2041n {vdd}
+ 2340n {vdd} 2341n 0 3060n 0 3061n {vdd} 3360n {vdd} 3361n 0)
vbyp byp_drive 0 pwl(0n {vdd} 200n {vdd} 201n 0 1020n 0 1021n {vdd} 1220n {vdd} 1221n 0 2040n 0 2041n {vdd}
+ 2240n {vdd} 2241n 0 3060n 0 3061n {vdd} 3260n {vdd} 3261n 0)
vpd pd_drive 0 0
rclr clr_drive clri 1k
rbyp byp_drive byp 1k
rpd pd_drive pdi 1k

* pulses of 0.1, 0.265, 0.61 and 1.0 V with 5 ns edges, 50 ns wide, each clear of the
* untrimmed thresholds at every corner
vvmon vmon_drive 0 pwl(0n {vmon} 500n {vmon} 505n {vmon+0.1} 550n {vmon+0.1} 555n {vmon}
+ 1520n {vmon} 1525n {vmon+0.265} 1570n {vmon+0.265} 1575n {vmon}
+ 2540n {vmon} 2545n {vmon+0.61} 2590n {vmon+0.61} 2595n {vmon}
+ 3560n {vmon} 3565n {vmon+1.0} 3610n {vmon+1.0} 3615n {vmon})
rvmon vmon_drive vmon 50

* output loads
cq0 q0 0 50f
cq1 q1 0 50f
cq2 q2 0 50f
cq3 q3 0 50f

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(vdd)
tran 1n 3780n 0 2n

* codes read 150 ns after each pulse ends
compose read_times values 705n 1725n 2745n 3765n
compose read_codes values 0 1 7 15
let half = v(vdd)[0] / 2
let errors = 0
let index = 0
while index < length(read_times)
  let read_time = read_times[index]
  meas tran read_q0 find v(q0) at=$&read_time
  meas tran read_q1 find v(q1) at=$&read_time
  meas tran read_q2 find v(q2) at=$&read_time
  meas tran read_q3 find v(q3) at=$&read_time
  let code = (read_q0 gt half) + 2 * (read_q1 gt half) + 4 * (read_q2 gt half) + 8 * (read_q3 gt half)
  let wanted = read_codes[index]
  if code <> wanted
    let errors = errors + 1
  end
  echo read $&index at $&read_time code $&code wanted $&wanted
  let index = index + 1
end

print errors
.endc

.end
