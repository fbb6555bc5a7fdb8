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
vmark mark 0 pwl(0 0 322n 0 325n 0 328n 0 331n 0 334n 0 337n 0 340n 0 343n 0 346n 0 349n 0 352n 0
+ 355n 0 358n 0 361n 0 364n 0 367n 0 370n 0 373n 0 376n 0 379n 0 382n 0 385n 0 388n 0
+ 391n 0 394n 0 397n 0 400n 0 403n 0 406n 0 409n 0 412n 0 415n 0 418n 0 421n 0 424n 0
+ 427n 0 430n 0 433n 0 436n 0 439n 0 442n 0 445n 0 448n 0 451n 0 454n 0 457n 0 460n 0
+ 1038n 0 1041n 0 1044n 0 1047n 0 1050n 0 1053n 0 1056n 0 1059n 0 1062n 0 1065n 0 1068n 0 1071n 0
+ 1074n 0 1077n 0 1080n 0 1083n 0 1086n 0 1089n 0 1092n 0 1095n 0 1098n 0 1101n 0 1104n 0 1107n 0
+ 1110n 0 1113n 0 1116n 0 1119n 0 1122n 0 1125n 0 1128n 0 1131n 0 1134n 0 1137n 0 1140n 0 1143n 0
+ 1146n 0 1149n 0 1152n 0 1155n 0 1158n 0 1161n 0 1164n 0 1167n 0 1170n 0 1173n 0 1176n 0 1754n 0
+ 1757n 0 1760n 0 1763n 0 1766n 0 1769n 0 1772n 0 1775n 0 1778n 0 1781n 0 1784n 0 1787n 0 1790n 0
+ 1793n 0 1796n 0 1799n 0 1802n 0 1805n 0 1808n 0 1811n 0 1814n 0 1817n 0 1820n 0 1823n 0 1826n 0
+ 1829n 0 1832n 0 1835n 0 1838n 0 1841n 0 1844n 0 1847n 0 1850n 0 1853n 0 1856n 0 1859n 0 1862n 0
+ 1865n 0 1868n 0 1871n 0 1874n 0 1877n 0 1880n 0 1883n 0 1886n 0 1889n 0 1892n 0 2470n 0 2473n 0
+ 2476n 0 2479n 0 2482n 0 2485n 0 2488n 0 2491n 0 2494n 0 2497n 0 2500n 0 2503n 0 2506n 0 2509n 0
+ 2512n 0 2515n 0 2518n 0 2521n 0 2524n 0 2527n 0 2530n 0 2533n 0 2536n 0 2539n 0 2542n 0 2545n 0
+ 2548n 0 2551n 0 2554n 0 2557n 0 2560n 0 2563n 0 2566n 0 2569n 0 2572n 0 2575n 0 2578n 0 2581n 0
+ 2584n 0 2587n 0 2590n 0 2593n 0 2596n 0 2599n 0 2602n 0 2605n 0 2608n 0 3186n 0 3189n 0 3192n 0
+ 3195n 0 3198n 0 3201n 0 3204n 0 3207n 0 3210n 0 3213n 0 3216n 0 3219n 0 3222n 0 3225n 0 3228n 0
+ 3231n 0 3234n 0 3237n 0 3240n 0 3243n 0 3246n 0 3249n 0 3252n 0 3255n 0 3258n 0 3261n 0 3264n 0
+ 3267n 0 3270n 0 3273n 0 3276n 0 3279n 0 3282n 0 3285n 0 3288n 0 3291n 0 3294n 0 3297n 0 3300n 0
+ 3303n 0 3306n 0 3309n 0 3312n 0 3315n 0 3318n 0 3321n 0 3324n 0 3902n 0 3905n 0 3908n 0 3911n 0
+ 3914n 0 3917n 0 3920n 0 3923n 0 3926n 0 3929n 0 3932n 0 3935n 0 3938n 0 3941n 0 3944n 0 3947n 0
+ 3950n 0 3953n 0 3956n 0 3959n 0 3962n 0 3965n 0 3968n 0 3971n 0 3974n 0 3977n 0 3980n 0 3983n 0
+ 3986n 0 3989n 0 3992n 0 3995n 0 3998n 0 4001n 0 4004n 0 4007n 0 4010n 0 4013n 0 4016n 0 4019n 0
+ 4022n 0 4025n 0 4028n 0 4031n 0 4034n 0 4037n 0 4040n 0 4618n 0 4621n 0 4624n 0 4627n 0 4630n 0
+ 4633n 0 4636n 0 4639n 0 4642n 0 4645n 0 4648n 0 4651n 0 4654n 0 4657n 0 4660n 0 4663n 0 4666n 0
+ 4669n 0 4672n 0 4675n 0 4678n 0 4681n 0 4684n 0 4687n 0 4690n 0 4693n 0 4696n 0 4699n 0 4702n 0
+ 4705n 0 4708n 0 4711n 0 4714n 0 4717n 0 4720n 0 4723n 0 4726n 0 4729n 0 4732n 0 4735n 0 4738n 0
+ 4741n 0 4744n 0 4747n 0 4750n 0 4753n 0 4756n 0 5334n 0 5337n 0 5340n 0 5343n 0 5346n 0 5349n 0
+ 5352n 0 5355n 0 5358n 0 5361n 0 5364n 0 5367n 0 5370n 0 5373n 0 5376n 0 5379n 0 5382n 0 5385n 0
+ 5388n 0 5391n 0 5394n 0 5397n 0 5400n 0 5403n 0 5406n 0 5409n 0 5412n 0 5415n 0 5418n 0 5421n 0
+ 5424n 0 5427n 0 5430n 0 5433n 0 5436n 0 5439n 0 5442n 0 5445n 0 5448n 0 5451n 0 5454n 0 5457n 0
+ 5460n 0 5463n 0 5466n 0 5469n 0 5472n 0 6050n 0 6053n 0 6056n 0 6059n 0 6062n 0 6065n 0 6068n 0
+ 6071n 0 6074n 0 6077n 0 6080n 0 6083n 0 6086n 0 6089n 0 6092n 0 6095n 0 6098n 0 6101n 0 6104n 0
+ 6107n 0 6110n 0 6113n 0 6116n 0 6119n 0 6122n 0 6125n 0 6128n 0 6131n 0 6134n 0 6137n 0 6140n 0
+ 6143n 0 6146n 0 6149n 0 6152n 0 6155n 0 6158n 0 6161n 0 6164n 0 6167n 0 6170n 0 6173n 0 6176n 0
+ 6179n 0 6182n 0 6185n 0 6188n 0 6766n 0 6769n 0 6772n 0 6775n 0 6778n 0 6781n 0 6784n 0 6787n 0
+ 6790n 0 6793n 0 6796n 0 6799n 0 6802n 0 6805n 0 6808n 0 6811n 0 6814n 0 6817n 0 6820n 0 6823n 0
+ 6826n 0 6829n 0 6832n 0 6835n 0 6838n 0 6841n 0 6844n 0 6847n 0 6850n 0 6853n 0 6856n 0 6859n 0
+ 6862n 0 6865n 0 6868n 0 6871n 0 6874n 0 6877n 0 6880n 0 6883n 0 6886n 0 6889n 0 6892n 0 6895n 0
+ 6898n 0 6901n 0 6904n 0 7482n 0 7485n 0 7488n 0 7491n 0 7494n 0 7497n 0 7500n 0 7503n 0 7506n 0
+ 7509n 0 7512n 0 7515n 0 7518n 0 7521n 0 7524n 0 7527n 0 7530n 0 7533n 0 7536n 0 7539n 0 7542n 0
+ 7545n 0 7548n 0 7551n 0 7554n 0 7557n 0 7560n 0 7563n 0 7566n 0 7569n 0 7572n 0 7575n 0 7578n 0
+ 7581n 0 7584n 0 7587n 0 7590n 0 7593n 0 7596n 0 7599n 0 7602n 0 7605n 0 7608n 0 7611n 0 7614n 0
+ 7617n 0 7620n 0 8713n 0 8716n 0 8719n 0 8722n 0 8725n 0 8728n 0 8731n 0 8734n 0 8737n 0 8740n 0
+ 8743n 0 8746n 0 8749n 0 8752n 0 8755n 0 8758n 0 8761n 0 8764n 0 8767n 0 8770n 0 8773n 0 8776n 0
+ 8779n 0 8782n 0 8785n 0 8788n 0 8791n 0 8794n 0 8797n 0 8800n 0 8803n 0 8806n 0 8809n 0 8812n 0
+ 8815n 0 8818n 0 8821n 0 8824n 0 8827n 0 8830n 0 8833n 0 8836n 0 8839n 0 8842n 0 8845n 0 8848n 0
+ 8851n 0 9529n 0 9532n 0 9535n 0 9538n 0 9541n 0 9544n 0 9547n 0 9550n 0 9553n 0 9556n 0 9559n 0
+ 9562n 0 9565n 0 9568n 0 9571n 0 9574n 0 9577n 0 9580n 0 9583n 0 9586n 0 9589n 0 9592n 0 9595n 0
+ 9598n 0 9601n 0 9604n 0 9607n 0 9610n 0 9613n 0 9616n 0 9619n 0 9622n 0 9625n 0 9628n 0 9631n 0
+ 9634n 0 9637n 0 9640n 0 9643n 0 9646n 0 9649n 0 9652n 0 9655n 0 9658n 0 9661n 0 9664n 0 9667n 0
+ 10245n 0 10248n 0 10251n 0 10254n 0 10257n 0 10260n 0 10263n 0 10266n 0 10269n 0 10272n 0 10275n 0 10278n 0
+ 10281n 0 10284n 0 10287n 0 10290n 0 10293n 0 10296n 0 10299n 0 10302n 0 10305n 0 10308n 0 10311n 0 10314n 0
+ 10317n 0 10320n 0 10323n 0 10326n 0 10329n 0 10332n 0 10335n 0 10338n 0 10341n 0 10344n 0 10347n 0 10350n 0
+ 10353n 0 10356n 0 10359n 0 10362n 0 10365n 0 10368n 0 10371n 0 10374n 0 10377n 0 10380n 0 10383n 0 12640n 0
+ 12645n 0 12650n 0 12655n 0 12660n 0 12665n 0 12670n 0 12675n 0 12680n 0 12685n 0 12690n 0 12695n 0 12700n 0
+ 12705n 0 12710n 0 12715n 0 12720n 0 12725n 0 12730n 0 12735n 0 12740n 0 12745n 0 12750n 0 12755n 0 12760n 0
+ 12765n 0 12770n 0 12775n 0 12780n 0 12785n 0 12790n 0 12795n 0 12800n 0 12805n 0 12810n 0 12815n 0 12820n 0
+ 12825n 0 12830n 0 12835n 0 12840n 0 12845n 0 12850n 0 12855n 0 12860n 0 12865n 0 12870n 0 12875n 0 12880n 0
+ 12885n 0 12890n 0 12895n 0 12900n 0 12905n 0 12910n 0 12915n 0 12920n 0 12925n 0 12930n 0 12935n 0 12940n 0
+ 12945n 0 12950n 0 12955n 0 12960n 0 12965n 0 12970n 0 12975n 0 12980n 0 12985n 0 12990n 0 12995n 0 13000n 0
+ 13005n 0 13010n 0 13015n 0 13020n 0 13025n 0 13030n 0 13035n 0 13040n 0 13045n 0 13050n 0 13055n 0 13060n 0
+ 13065n 0 13070n 0 13075n 0 13080n 0 13085n 0 13090n 0 13095n 0 13100n 0 13105n 0 13110n 0 13115n 0 13120n 0
+ 13125n 0 13130n 0 13135n 0 13140n 0 13145n 0 13150n 0 13155n 0 13160n 0 13165n 0 13170n 0 13175n 0 13180n 0
+ 13185n 0 13190n 0 13195n 0 13200n 0 13205n 0 13210n 0 13215n 0 13220n 0 13225n 0 13230n 0 13235n 0 13240n 0
+ 13245n 0 13250n 0 13255n 0 13260n 0 13265n 0 13270n 0 13275n 0 13280n 0 13285n 0 13290n 0 13295n 0 13300n 0
+ 13305n 0 13310n 0 13315n 0 13320n 0 13325n 0 13330n 0 13335n 0 13340n 0 13345n 0 13350n 0 13355n 0 13360n 0
+ 13365n 0 13370n 0 13375n 0 13380n 0 13385n 0 13390n 0 13395n 0 13400n 0 13405n 0 13410n 0 13415n 0 13420n 0
+ 13425n 0 13430n 0 13435n 0 13440n 0 13445n 0 13450n 0 13455n 0 13460n 0 13465n 0 13470n 0 13475n 0 13480n 0
+ 13485n 0 13490n 0 13495n 0 13500n 0 13505n 0 13510n 0 13515n 0 13520n 0 13525n 0 13530n 0 13535n 0 13540n 0
+ 13545n 0 13550n 0 13555n 0 13560n 0 13565n 0 13570n 0 13575n 0 13580n 0 13585n 0 13590n 0 13595n 0 13600n 0
+ 13605n 0 13610n 0 13615n 0 13620n 0 13625n 0 13630n 0 13635n 0 13640n 0)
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
