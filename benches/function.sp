sentad function sequence at mid trim code

.include cells/sentad.sp
.include benches/fixture.sp

.param vdd=1.8 vmon=1.8
.option noinit klu itl1=500

* pulse, clear, trim and power-down sequence, as python3 -m sentad.sequence writes it
vvmon vmon_drive 0 pwl(0n {vmon} 501n {vmon} 506n {vmon+0.1} 551n {vmon+0.1} 556n {vmon} 1217n {vmon} 1222n {vmon+0.26}
+ 1267n {vmon+0.26} 1272n {vmon} 1933n {vmon} 1938n {vmon+0.41} 1983n {vmon+0.41} 1988n {vmon}
+ 2649n {vmon} 2654n {vmon+0.65} 2699n {vmon+0.65} 2704n {vmon} 3365n {vmon} 3370n {vmon+0.95}
+ 3415n {vmon+0.95} 3420n {vmon} 4081n {vmon} 4086n {vmon+0.65} 4131n {vmon+0.65} 4136n {vmon}
+ 4797n {vmon} 4802n {vmon+0.41} 4847n {vmon+0.41} 4852n {vmon} 5513n {vmon} 5518n {vmon+0.26}
+ 5563n {vmon+0.26} 5568n {vmon} 6229n {vmon} 6234n {vmon+0.1} 6279n {vmon+0.1} 6284n {vmon}
+ 6945n {vmon} 6950n {vmon-0.5} 6995n {vmon-0.5} 7000n {vmon} 7661n {vmon} 7666n {vmon+0.41}
+ 7711n {vmon+0.41} 7716n {vmon} 8076n {vmon} 8081n {vmon-0.5} 8126n {vmon-0.5} 8131n {vmon}
+ 8892n {vmon} 8897n {vmon+0.42} 8942n {vmon+0.42} 8947n {vmon} 9708n {vmon} 9713n {vmon+0.41}
+ 9758n {vmon+0.41} 9763n {vmon} 10424n {vmon} 10429n {vmon+0.95} 10474n {vmon+0.95} 10479n {vmon}
+ 13840n {vmon} 13845n {vmon+0.41} 13890n {vmon+0.41} 13895n {vmon})
vclr clr_drive 0 pwl(0n {vdd} 300n {vdd} 301n 0 716n 0 717n {vdd} 1016n {vdd} 1017n 0 1432n 0 1433n {vdd} 1732n {vdd}
+ 1733n 0 2148n 0 2149n {vdd} 2448n {vdd} 2449n 0 2864n 0 2865n {vdd} 3164n {vdd} 3165n 0 3580n 0
+ 3581n {vdd} 3880n {vdd} 3881n 0 4296n 0 4297n {vdd} 4596n {vdd} 4597n 0 5012n 0 5013n {vdd}
+ 5312n {vdd} 5313n 0 5728n 0 5729n {vdd} 6028n {vdd} 6029n 0 6444n 0 6445n {vdd} 6744n {vdd}
+ 6745n 0 7160n 0 7161n {vdd} 7460n {vdd} 7461n 0 8291n 0 8292n {vdd} 8691n {vdd} 8692n 0 9107n 0
+ 9108n {vdd} 9507n {vdd} 9508n 0 9923n 0 9924n {vdd} 10223n {vdd} 10224n 0)
vpd pd_drive 0 pwl(0n 0 10639n 0 10640n {vdd} 12639n {vdd} 12640n 0)
.param code_alt=15 t_alt=8341n t_back=9157n

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(vdd)
tran 5n 14055n 0 5n

* read times and expected codes
compose read_times values 7.06e-07 1.422e-06 2.138e-06 2.854e-06 3.57e-06 4.286e-06 5.002e-06 5.718e-06 6.434e-06 7.15e-06 7.866e-06 8.281e-06 9.097e-06 9.913e-06 1.0629e-05 1.364e-05 1.4045e-05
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
