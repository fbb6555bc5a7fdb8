sentad function sequence at mid trim code

.include cells/sentad.sp
.include benches/fixture.sp

.param vdd=1.8 vmon=1.8
.option noinit klu itl1=500

* pulse, clear, trim and power-down sequence and its step marks, as python3 -m sentad.sequence writes them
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
* step marks over the wake interval, where the rest of the run takes 20 ns steps
vmark mark 0 pwl(0 0 12640n 0 12645n 0 12650n 0 12655n 0 12660n 0 12665n 0 12670n 0 12675n 0 12680n 0 12685n 0 12690n 0
+ 12695n 0 12700n 0 12705n 0 12710n 0 12715n 0 12720n 0 12725n 0 12730n 0 12735n 0 12740n 0 12745n 0 12750n 0
+ 12755n 0 12760n 0 12765n 0 12770n 0 12775n 0 12780n 0 12785n 0 12790n 0 12795n 0 12800n 0 12805n 0 12810n 0
+ 12815n 0 12820n 0 12825n 0 12830n 0 12835n 0 12840n 0 12845n 0 12850n 0 12855n 0 12860n 0 12865n 0 12870n 0
+ 12875n 0 12880n 0 12885n 0 12890n 0 12895n 0 12900n 0 12905n 0 12910n 0 12915n 0 12920n 0 12925n 0 12930n 0
+ 12935n 0 12940n 0 12945n 0 12950n 0 12955n 0 12960n 0 12965n 0 12970n 0 12975n 0 12980n 0 12985n 0 12990n 0
+ 12995n 0 13000n 0 13005n 0 13010n 0 13015n 0 13020n 0 13025n 0 13030n 0 13035n 0 13040n 0 13045n 0 13050n 0
+ 13055n 0 13060n 0 13065n 0 13070n 0 13075n 0 13080n 0 13085n 0 13090n 0 13095n 0 13100n 0 13105n 0 13110n 0
+ 13115n 0 13120n 0 13125n 0 13130n 0 13135n 0 13140n 0 13145n 0 13150n 0 13155n 0 13160n 0 13165n 0 13170n 0
+ 13175n 0 13180n 0 13185n 0 13190n 0 13195n 0 13200n 0 13205n 0 13210n 0 13215n 0 13220n 0 13225n 0 13230n 0
+ 13235n 0 13240n 0 13245n 0 13250n 0 13255n 0 13260n 0 13265n 0 13270n 0 13275n 0 13280n 0 13285n 0 13290n 0
+ 13295n 0 13300n 0 13305n 0 13310n 0 13315n 0 13320n 0 13325n 0 13330n 0 13335n 0 13340n 0 13345n 0 13350n 0
+ 13355n 0 13360n 0 13365n 0 13370n 0 13375n 0 13380n 0 13385n 0 13390n 0 13395n 0 13400n 0 13405n 0 13410n 0
+ 13415n 0 13420n 0 13425n 0 13430n 0 13435n 0 13440n 0 13445n 0 13450n 0 13455n 0 13460n 0 13465n 0 13470n 0
+ 13475n 0 13480n 0 13485n 0 13490n 0 13495n 0 13500n 0 13505n 0 13510n 0 13515n 0 13520n 0 13525n 0 13530n 0
+ 13535n 0 13540n 0 13545n 0 13550n 0 13555n 0 13560n 0 13565n 0 13570n 0 13575n 0 13580n 0 13585n 0 13590n 0
+ 13595n 0 13600n 0 13605n 0 13610n 0 13615n 0 13620n 0 13625n 0 13630n 0 13635n 0 13640n 0)
rmark mark 0 1k

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(rdy) v(vdd)
tran 5n 14055n 0 20n

* read times and expected codes
compose read_times values 7.06e-07 1.422e-06 2.138e-06 2.854e-06 3.57e-06 4.286e-06 5.002e-06 5.718e-06 6.434e-06 7.15e-06 7.866e-06 8.281e-06 9.097e-06 9.913e-06 1.0629e-05 1.364e-05 1.4045e-05
compose read_codes values 0 1 3 7 15 7 3 1 0 0 3 3 1 3 15 0 3
compose ready_times values 2.6e-07 3.41e-07 7.06e-07 9.76e-07 1.057e-06 1.422e-06 1.692e-06 1.773e-06 2.138e-06 2.408e-06 2.489e-06 2.854e-06 3.124e-06 3.205e-06 3.57e-06 3.84e-06 3.921e-06 4.286e-06 4.556e-06 4.637e-06 5.002e-06 5.272e-06 5.353e-06 5.718e-06 5.988e-06 6.069e-06 6.434e-06 6.704e-06 6.785e-06 7.15e-06 7.42e-06 7.501e-06 7.866e-06 8.281e-06 8.651e-06 8.732e-06 9.097e-06 9.467e-06 9.548e-06 9.913e-06 1.0183e-05 1.0264e-05 1.0629e-05 1.1639e-05 1.284e-05 1.364e-05 1.4045e-05
compose ready_levels values 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 1 0 0 1 0 0 1 0 0 1 0 0 1 1
let half = v(vdd)[0] / 2
let errors = 0
let index = 0
while index < length(read_times)
  let read_time = read_times[index]
  * a failed meas keeps the old value, so each read starts from an unreadable one
  let read_q0 = -1
  let read_q1 = -1
  let read_q2 = -1
  let read_q3 = -1
  meas tran read_q0 find v(q0) at=$&read_time
  meas tran read_q1 find v(q1) at=$&read_time
  meas tran read_q2 find v(q2) at=$&read_time
  meas tran read_q3 find v(q3) at=$&read_time
  let code = (read_q0 gt half) + 2 * (read_q1 gt half) + 4 * (read_q2 gt half) + 8 * (read_q3 gt half)
  let wanted = read_codes[index]
  let unread = (read_q0 lt -0.5) + (read_q1 lt -0.5) + (read_q2 lt -0.5) + (read_q3 lt -0.5)
  if code <> wanted
    let errors = errors + 1
  else
    if unread > 0
      let errors = errors + 1
    end
  end
  echo read $&index at $&read_time code $&code wanted $&wanted
  let index = index + 1
end

* rdy low while the latches are held clear, high when armed
let index = 0
while index < length(ready_times)
  let read_time = ready_times[index]
  let read_rdy = -1
  meas tran read_rdy find v(rdy) at=$&read_time
  let ready = read_rdy gt half
  let wanted = ready_levels[index]
  if ready <> wanted
    let errors = errors + 1
  else
    if read_rdy < -0.5
      let errors = errors + 1
    end
  end
  echo rdy $&index at $&read_time level $&ready wanted $&wanted
  let index = index + 1
end

print errors
.endc

.end
