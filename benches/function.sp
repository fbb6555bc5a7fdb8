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
* step marks over the wake interval and each clear hold, where the rest of the run takes 20 ns steps
vmark mark 0 pwl(0 0 371n 0 373n 0 375n 0 377n 0 379n 0 381n 0 383n 0 385n 0 387n 0 389n 0 391n 0
+ 393n 0 395n 0 397n 0 399n 0 401n 0 403n 0 405n 0 407n 0 409n 0 411n 0 413n 0 415n 0
+ 417n 0 419n 0 421n 0 423n 0 425n 0 427n 0 429n 0 431n 0 433n 0 435n 0 437n 0 439n 0
+ 441n 0 443n 0 445n 0 447n 0 449n 0 451n 0 453n 0 455n 0 457n 0 459n 0 461n 0 463n 0
+ 465n 0 467n 0 469n 0 1087n 0 1089n 0 1091n 0 1093n 0 1095n 0 1097n 0 1099n 0 1101n 0 1103n 0
+ 1105n 0 1107n 0 1109n 0 1111n 0 1113n 0 1115n 0 1117n 0 1119n 0 1121n 0 1123n 0 1125n 0 1127n 0
+ 1129n 0 1131n 0 1133n 0 1135n 0 1137n 0 1139n 0 1141n 0 1143n 0 1145n 0 1147n 0 1149n 0 1151n 0
+ 1153n 0 1155n 0 1157n 0 1159n 0 1161n 0 1163n 0 1165n 0 1167n 0 1169n 0 1171n 0 1173n 0 1175n 0
+ 1177n 0 1179n 0 1181n 0 1183n 0 1185n 0 1803n 0 1805n 0 1807n 0 1809n 0 1811n 0 1813n 0 1815n 0
+ 1817n 0 1819n 0 1821n 0 1823n 0 1825n 0 1827n 0 1829n 0 1831n 0 1833n 0 1835n 0 1837n 0 1839n 0
+ 1841n 0 1843n 0 1845n 0 1847n 0 1849n 0 1851n 0 1853n 0 1855n 0 1857n 0 1859n 0 1861n 0 1863n 0
+ 1865n 0 1867n 0 1869n 0 1871n 0 1873n 0 1875n 0 1877n 0 1879n 0 1881n 0 1883n 0 1885n 0 1887n 0
+ 1889n 0 1891n 0 1893n 0 1895n 0 1897n 0 1899n 0 1901n 0 2519n 0 2521n 0 2523n 0 2525n 0 2527n 0
+ 2529n 0 2531n 0 2533n 0 2535n 0 2537n 0 2539n 0 2541n 0 2543n 0 2545n 0 2547n 0 2549n 0 2551n 0
+ 2553n 0 2555n 0 2557n 0 2559n 0 2561n 0 2563n 0 2565n 0 2567n 0 2569n 0 2571n 0 2573n 0 2575n 0
+ 2577n 0 2579n 0 2581n 0 2583n 0 2585n 0 2587n 0 2589n 0 2591n 0 2593n 0 2595n 0 2597n 0 2599n 0
+ 2601n 0 2603n 0 2605n 0 2607n 0 2609n 0 2611n 0 2613n 0 2615n 0 2617n 0 3235n 0 3237n 0 3239n 0
+ 3241n 0 3243n 0 3245n 0 3247n 0 3249n 0 3251n 0 3253n 0 3255n 0 3257n 0 3259n 0 3261n 0 3263n 0
+ 3265n 0 3267n 0 3269n 0 3271n 0 3273n 0 3275n 0 3277n 0 3279n 0 3281n 0 3283n 0 3285n 0 3287n 0
+ 3289n 0 3291n 0 3293n 0 3295n 0 3297n 0 3299n 0 3301n 0 3303n 0 3305n 0 3307n 0 3309n 0 3311n 0
+ 3313n 0 3315n 0 3317n 0 3319n 0 3321n 0 3323n 0 3325n 0 3327n 0 3329n 0 3331n 0 3333n 0 3951n 0
+ 3953n 0 3955n 0 3957n 0 3959n 0 3961n 0 3963n 0 3965n 0 3967n 0 3969n 0 3971n 0 3973n 0 3975n 0
+ 3977n 0 3979n 0 3981n 0 3983n 0 3985n 0 3987n 0 3989n 0 3991n 0 3993n 0 3995n 0 3997n 0 3999n 0
+ 4001n 0 4003n 0 4005n 0 4007n 0 4009n 0 4011n 0 4013n 0 4015n 0 4017n 0 4019n 0 4021n 0 4023n 0
+ 4025n 0 4027n 0 4029n 0 4031n 0 4033n 0 4035n 0 4037n 0 4039n 0 4041n 0 4043n 0 4045n 0 4047n 0
+ 4049n 0 4667n 0 4669n 0 4671n 0 4673n 0 4675n 0 4677n 0 4679n 0 4681n 0 4683n 0 4685n 0 4687n 0
+ 4689n 0 4691n 0 4693n 0 4695n 0 4697n 0 4699n 0 4701n 0 4703n 0 4705n 0 4707n 0 4709n 0 4711n 0
+ 4713n 0 4715n 0 4717n 0 4719n 0 4721n 0 4723n 0 4725n 0 4727n 0 4729n 0 4731n 0 4733n 0 4735n 0
+ 4737n 0 4739n 0 4741n 0 4743n 0 4745n 0 4747n 0 4749n 0 4751n 0 4753n 0 4755n 0 4757n 0 4759n 0
+ 4761n 0 4763n 0 4765n 0 5383n 0 5385n 0 5387n 0 5389n 0 5391n 0 5393n 0 5395n 0 5397n 0 5399n 0
+ 5401n 0 5403n 0 5405n 0 5407n 0 5409n 0 5411n 0 5413n 0 5415n 0 5417n 0 5419n 0 5421n 0 5423n 0
+ 5425n 0 5427n 0 5429n 0 5431n 0 5433n 0 5435n 0 5437n 0 5439n 0 5441n 0 5443n 0 5445n 0 5447n 0
+ 5449n 0 5451n 0 5453n 0 5455n 0 5457n 0 5459n 0 5461n 0 5463n 0 5465n 0 5467n 0 5469n 0 5471n 0
+ 5473n 0 5475n 0 5477n 0 5479n 0 5481n 0 6099n 0 6101n 0 6103n 0 6105n 0 6107n 0 6109n 0 6111n 0
+ 6113n 0 6115n 0 6117n 0 6119n 0 6121n 0 6123n 0 6125n 0 6127n 0 6129n 0 6131n 0 6133n 0 6135n 0
+ 6137n 0 6139n 0 6141n 0 6143n 0 6145n 0 6147n 0 6149n 0 6151n 0 6153n 0 6155n 0 6157n 0 6159n 0
+ 6161n 0 6163n 0 6165n 0 6167n 0 6169n 0 6171n 0 6173n 0 6175n 0 6177n 0 6179n 0 6181n 0 6183n 0
+ 6185n 0 6187n 0 6189n 0 6191n 0 6193n 0 6195n 0 6197n 0 6815n 0 6817n 0 6819n 0 6821n 0 6823n 0
+ 6825n 0 6827n 0 6829n 0 6831n 0 6833n 0 6835n 0 6837n 0 6839n 0 6841n 0 6843n 0 6845n 0 6847n 0
+ 6849n 0 6851n 0 6853n 0 6855n 0 6857n 0 6859n 0 6861n 0 6863n 0 6865n 0 6867n 0 6869n 0 6871n 0
+ 6873n 0 6875n 0 6877n 0 6879n 0 6881n 0 6883n 0 6885n 0 6887n 0 6889n 0 6891n 0 6893n 0 6895n 0
+ 6897n 0 6899n 0 6901n 0 6903n 0 6905n 0 6907n 0 6909n 0 6911n 0 6913n 0 7531n 0 7533n 0 7535n 0
+ 7537n 0 7539n 0 7541n 0 7543n 0 7545n 0 7547n 0 7549n 0 7551n 0 7553n 0 7555n 0 7557n 0 7559n 0
+ 7561n 0 7563n 0 7565n 0 7567n 0 7569n 0 7571n 0 7573n 0 7575n 0 7577n 0 7579n 0 7581n 0 7583n 0
+ 7585n 0 7587n 0 7589n 0 7591n 0 7593n 0 7595n 0 7597n 0 7599n 0 7601n 0 7603n 0 7605n 0 7607n 0
+ 7609n 0 7611n 0 7613n 0 7615n 0 7617n 0 7619n 0 7621n 0 7623n 0 7625n 0 7627n 0 7629n 0 8762n 0
+ 8764n 0 8766n 0 8768n 0 8770n 0 8772n 0 8774n 0 8776n 0 8778n 0 8780n 0 8782n 0 8784n 0 8786n 0
+ 8788n 0 8790n 0 8792n 0 8794n 0 8796n 0 8798n 0 8800n 0 8802n 0 8804n 0 8806n 0 8808n 0 8810n 0
+ 8812n 0 8814n 0 8816n 0 8818n 0 8820n 0 8822n 0 8824n 0 8826n 0 8828n 0 8830n 0 8832n 0 8834n 0
+ 8836n 0 8838n 0 8840n 0 8842n 0 8844n 0 8846n 0 8848n 0 8850n 0 8852n 0 8854n 0 8856n 0 8858n 0
+ 8860n 0 9578n 0 9580n 0 9582n 0 9584n 0 9586n 0 9588n 0 9590n 0 9592n 0 9594n 0 9596n 0 9598n 0
+ 9600n 0 9602n 0 9604n 0 9606n 0 9608n 0 9610n 0 9612n 0 9614n 0 9616n 0 9618n 0 9620n 0 9622n 0
+ 9624n 0 9626n 0 9628n 0 9630n 0 9632n 0 9634n 0 9636n 0 9638n 0 9640n 0 9642n 0 9644n 0 9646n 0
+ 9648n 0 9650n 0 9652n 0 9654n 0 9656n 0 9658n 0 9660n 0 9662n 0 9664n 0 9666n 0 9668n 0 9670n 0
+ 9672n 0 9674n 0 9676n 0 10294n 0 10296n 0 10298n 0 10300n 0 10302n 0 10304n 0 10306n 0 10308n 0 10310n 0
+ 10312n 0 10314n 0 10316n 0 10318n 0 10320n 0 10322n 0 10324n 0 10326n 0 10328n 0 10330n 0 10332n 0 10334n 0
+ 10336n 0 10338n 0 10340n 0 10342n 0 10344n 0 10346n 0 10348n 0 10350n 0 10352n 0 10354n 0 10356n 0 10358n 0
+ 10360n 0 10362n 0 10364n 0 10366n 0 10368n 0 10370n 0 10372n 0 10374n 0 10376n 0 10378n 0 10380n 0 10382n 0
+ 10384n 0 10386n 0 10388n 0 10390n 0 10392n 0 12640n 0 12645n 0 12650n 0 12655n 0 12660n 0 12665n 0 12670n 0
+ 12675n 0 12680n 0 12685n 0 12690n 0 12695n 0 12700n 0 12705n 0 12710n 0 12715n 0 12720n 0 12725n 0 12730n 0
+ 12735n 0 12740n 0 12745n 0 12750n 0 12755n 0 12760n 0 12765n 0 12770n 0 12775n 0 12780n 0 12785n 0 12790n 0
+ 12795n 0 12800n 0 12805n 0 12810n 0 12815n 0 12820n 0 12825n 0 12830n 0 12835n 0 12840n 0 12845n 0 12850n 0
+ 12855n 0 12860n 0 12865n 0 12870n 0 12875n 0 12880n 0 12885n 0 12890n 0 12895n 0 12900n 0 12905n 0 12910n 0
+ 12915n 0 12920n 0 12925n 0 12930n 0 12935n 0 12940n 0 12945n 0 12950n 0 12955n 0 12960n 0 12965n 0 12970n 0
+ 12975n 0 12980n 0 12985n 0 12990n 0 12995n 0 13000n 0 13005n 0 13010n 0 13015n 0 13020n 0 13025n 0 13030n 0
+ 13035n 0 13040n 0 13045n 0 13050n 0 13055n 0 13060n 0 13065n 0 13070n 0 13075n 0 13080n 0 13085n 0 13090n 0
+ 13095n 0 13100n 0 13105n 0 13110n 0 13115n 0 13120n 0 13125n 0 13130n 0 13135n 0 13140n 0 13145n 0 13150n 0
+ 13155n 0 13160n 0 13165n 0 13170n 0 13175n 0 13180n 0 13185n 0 13190n 0 13195n 0 13200n 0 13205n 0 13210n 0
+ 13215n 0 13220n 0 13225n 0 13230n 0 13235n 0 13240n 0 13245n 0 13250n 0 13255n 0 13260n 0 13265n 0 13270n 0
+ 13275n 0 13280n 0 13285n 0 13290n 0 13295n 0 13300n 0 13305n 0 13310n 0 13315n 0 13320n 0 13325n 0 13330n 0
+ 13335n 0 13340n 0 13345n 0 13350n 0 13355n 0 13360n 0 13365n 0 13370n 0 13375n 0 13380n 0 13385n 0 13390n 0
+ 13395n 0 13400n 0 13405n 0 13410n 0 13415n 0 13420n 0 13425n 0 13430n 0 13435n 0 13440n 0 13445n 0 13450n 0
+ 13455n 0 13460n 0 13465n 0 13470n 0 13475n 0 13480n 0 13485n 0 13490n 0 13495n 0 13500n 0 13505n 0 13510n 0
+ 13515n 0 13520n 0 13525n 0 13530n 0 13535n 0 13540n 0 13545n 0 13550n 0 13555n 0 13560n 0 13565n 0 13570n 0
+ 13575n 0 13580n 0 13585n 0 13590n 0 13595n 0 13600n 0 13605n 0 13610n 0 13615n 0 13620n 0 13625n 0 13630n 0
+ 13635n 0 13640n 0)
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
