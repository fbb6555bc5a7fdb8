sentad function sequence at mid trim code

.include cells/sentad.sp
.include benches/fixture.sp

.param vdd=1.8 vmon=1.8
.option noinit klu

* pulse, clear, trim and power-down sequence, as python3 -m sentad.sequence writes it
vvmon vmon_drive 0 pwl(0n {vmon} 351n {vmon} 356n {vmon+0.1} 401n {vmon+0.1} 406n {vmon} 917n {vmon} 922n {vmon+0.26}
+ 967n {vmon+0.26} 972n {vmon} 1483n {vmon} 1488n {vmon+0.41} 1533n {vmon+0.41} 1538n {vmon}
+ 2049n {vmon} 2054n {vmon+0.65} 2099n {vmon+0.65} 2104n {vmon} 2615n {vmon} 2620n {vmon+0.95}
+ 2665n {vmon+0.95} 2670n {vmon} 3181n {vmon} 3186n {vmon+0.65} 3231n {vmon+0.65} 3236n {vmon}
+ 3747n {vmon} 3752n {vmon+0.41} 3797n {vmon+0.41} 3802n {vmon} 4313n {vmon} 4318n {vmon+0.26}
+ 4363n {vmon+0.26} 4368n {vmon} 4879n {vmon} 4884n {vmon+0.1} 4929n {vmon+0.1} 4934n {vmon}
+ 5445n {vmon} 5450n {vmon-0.5} 5495n {vmon-0.5} 5500n {vmon} 6011n {vmon} 6016n {vmon+0.41}
+ 6061n {vmon+0.41} 6066n {vmon} 6276n {vmon} 6281n {vmon-0.5} 6326n {vmon-0.5} 6331n {vmon}
+ 6942n {vmon} 6947n {vmon+0.36} 6992n {vmon+0.36} 6997n {vmon} 7608n {vmon} 7613n {vmon+0.41}
+ 7658n {vmon+0.41} 7663n {vmon} 8174n {vmon} 8179n {vmon+0.95} 8224n {vmon+0.95} 8229n {vmon}
+ 11440n {vmon} 11445n {vmon+0.41} 11490n {vmon+0.41} 11495n {vmon})
vclr clr_drive 0 pwl(0n {vdd} 300n {vdd} 301n 0 566n 0 567n {vdd} 866n {vdd} 867n 0 1132n 0 1133n {vdd} 1432n {vdd}
+ 1433n 0 1698n 0 1699n {vdd} 1998n {vdd} 1999n 0 2264n 0 2265n {vdd} 2564n {vdd} 2565n 0 2830n 0
+ 2831n {vdd} 3130n {vdd} 3131n 0 3396n 0 3397n {vdd} 3696n {vdd} 3697n 0 3962n 0 3963n {vdd}
+ 4262n {vdd} 4263n 0 4528n 0 4529n {vdd} 4828n {vdd} 4829n 0 5094n 0 5095n {vdd} 5394n {vdd}
+ 5395n 0 5660n 0 5661n {vdd} 5960n {vdd} 5961n 0 6491n 0 6492n {vdd} 6891n {vdd} 6892n 0 7157n 0
+ 7158n {vdd} 7557n {vdd} 7558n 0 7823n 0 7824n {vdd} 8123n {vdd} 8124n 0)
vpd pd_drive 0 pwl(0n 0 8389n 0 8390n {vdd} 10389n {vdd} 10390n 0)
.param code_alt=15 t_alt=6541n t_back=7207n

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(vdd)
tran 5n 11655n 0 5n

* read times and expected codes
compose read_times values 5.56e-07 1.122e-06 1.688e-06 2.254e-06 2.82e-06 3.386e-06 3.952e-06 4.518e-06 5.084e-06 5.65e-06 6.216e-06 6.481e-06 7.147e-06 7.813e-06 8.379e-06 1.139e-05 1.1645e-05
compose read_codes values 0 1 3 7 15 7 3 1 0 0 3 3 1 3 15 0 3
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
