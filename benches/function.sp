sentad function sequence at mid trim code

.include cells/sentad.sp
.include benches/fixture.sp

.param vdd=1.8 vmon=1.8
.option noinit klu itl1=500

* pulse, clear, trim and power-down sequence and its step marks, as python3 -m sentad.sequence writes them
vvmon vmon_drive 0 pwl(0n {vmon} 501n {vmon} 506n {vmon+0.1} 551n {vmon+0.1} 556n {vmon} 1127n {vmon} 1132n {vmon+0.26}
+ 1177n {vmon+0.26} 1182n {vmon} 1753n {vmon} 1758n {vmon+0.41} 1803n {vmon+0.41} 1808n {vmon}
+ 2379n {vmon} 2384n {vmon+0.65} 2429n {vmon+0.65} 2434n {vmon} 3005n {vmon} 3010n {vmon+0.95}
+ 3055n {vmon+0.95} 3060n {vmon} 3631n {vmon} 3636n {vmon+0.65} 3681n {vmon+0.65} 3686n {vmon}
+ 4257n {vmon} 4262n {vmon+0.41} 4307n {vmon+0.41} 4312n {vmon} 4883n {vmon} 4888n {vmon+0.26}
+ 4933n {vmon+0.26} 4938n {vmon} 5509n {vmon} 5514n {vmon+0.1} 5559n {vmon+0.1} 5564n {vmon}
+ 6135n {vmon} 6140n {vmon-0.5} 6185n {vmon-0.5} 6190n {vmon} 6761n {vmon} 6766n {vmon+0.41}
+ 6811n {vmon+0.41} 6816n {vmon} 7086n {vmon} 7091n {vmon-0.5} 7136n {vmon-0.5} 7141n {vmon}
+ 7812n {vmon} 7817n {vmon+0.42} 7862n {vmon+0.42} 7867n {vmon} 8538n {vmon} 8543n {vmon+0.41}
+ 8588n {vmon+0.41} 8593n {vmon} 9164n {vmon} 9169n {vmon+0.95} 9214n {vmon+0.95} 9219n {vmon}
+ 12490n {vmon} 12495n {vmon+0.41} 12540n {vmon+0.41} 12545n {vmon})
vclr clr_drive 0 pwl(0n {vdd} 300n {vdd} 301n 0 626n 0 627n {vdd} 926n {vdd} 927n 0 1252n 0 1253n {vdd} 1552n {vdd}
+ 1553n 0 1878n 0 1879n {vdd} 2178n {vdd} 2179n 0 2504n 0 2505n {vdd} 2804n {vdd} 2805n 0 3130n 0
+ 3131n {vdd} 3430n {vdd} 3431n 0 3756n 0 3757n {vdd} 4056n {vdd} 4057n 0 4382n 0 4383n {vdd}
+ 4682n {vdd} 4683n 0 5008n 0 5009n {vdd} 5308n {vdd} 5309n 0 5634n 0 5635n {vdd} 5934n {vdd}
+ 5935n 0 6260n 0 6261n {vdd} 6560n {vdd} 6561n 0 7211n 0 7212n {vdd} 7611n {vdd} 7612n 0 7937n 0
+ 7938n {vdd} 8337n {vdd} 8338n 0 8663n 0 8664n {vdd} 8963n {vdd} 8964n 0)
vpd pd_drive 0 pwl(0n 0 9289n 0 9290n {vdd} 11289n {vdd} 11290n 0)
.param code_alt=15 t_alt=7261n t_back=7987n
* step marks over the wake interval, where the rest of the run takes 20 ns steps
vmark mark 0 pwl(0 0 11290n 0 11295n 0 11300n 0 11305n 0 11310n 0 11315n 0 11320n 0 11325n 0 11330n 0 11335n 0 11340n 0
+ 11345n 0 11350n 0 11355n 0 11360n 0 11365n 0 11370n 0 11375n 0 11380n 0 11385n 0 11390n 0 11395n 0 11400n 0
+ 11405n 0 11410n 0 11415n 0 11420n 0 11425n 0 11430n 0 11435n 0 11440n 0 11445n 0 11450n 0 11455n 0 11460n 0
+ 11465n 0 11470n 0 11475n 0 11480n 0 11485n 0 11490n 0 11495n 0 11500n 0 11505n 0 11510n 0 11515n 0 11520n 0
+ 11525n 0 11530n 0 11535n 0 11540n 0 11545n 0 11550n 0 11555n 0 11560n 0 11565n 0 11570n 0 11575n 0 11580n 0
+ 11585n 0 11590n 0 11595n 0 11600n 0 11605n 0 11610n 0 11615n 0 11620n 0 11625n 0 11630n 0 11635n 0 11640n 0
+ 11645n 0 11650n 0 11655n 0 11660n 0 11665n 0 11670n 0 11675n 0 11680n 0 11685n 0 11690n 0 11695n 0 11700n 0
+ 11705n 0 11710n 0 11715n 0 11720n 0 11725n 0 11730n 0 11735n 0 11740n 0 11745n 0 11750n 0 11755n 0 11760n 0
+ 11765n 0 11770n 0 11775n 0 11780n 0 11785n 0 11790n 0 11795n 0 11800n 0 11805n 0 11810n 0 11815n 0 11820n 0
+ 11825n 0 11830n 0 11835n 0 11840n 0 11845n 0 11850n 0 11855n 0 11860n 0 11865n 0 11870n 0 11875n 0 11880n 0
+ 11885n 0 11890n 0 11895n 0 11900n 0 11905n 0 11910n 0 11915n 0 11920n 0 11925n 0 11930n 0 11935n 0 11940n 0
+ 11945n 0 11950n 0 11955n 0 11960n 0 11965n 0 11970n 0 11975n 0 11980n 0 11985n 0 11990n 0 11995n 0 12000n 0
+ 12005n 0 12010n 0 12015n 0 12020n 0 12025n 0 12030n 0 12035n 0 12040n 0 12045n 0 12050n 0 12055n 0 12060n 0
+ 12065n 0 12070n 0 12075n 0 12080n 0 12085n 0 12090n 0 12095n 0 12100n 0 12105n 0 12110n 0 12115n 0 12120n 0
+ 12125n 0 12130n 0 12135n 0 12140n 0 12145n 0 12150n 0 12155n 0 12160n 0 12165n 0 12170n 0 12175n 0 12180n 0
+ 12185n 0 12190n 0 12195n 0 12200n 0 12205n 0 12210n 0 12215n 0 12220n 0 12225n 0 12230n 0 12235n 0 12240n 0
+ 12245n 0 12250n 0 12255n 0 12260n 0 12265n 0 12270n 0 12275n 0 12280n 0 12285n 0 12290n 0)
rmark mark 0 1k

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(rdy) v(vdd)
tran 5n 12615n 0 20n

* read times and expected codes
compose read_times values 6.16e-07 1.242e-06 1.868e-06 2.494e-06 3.12e-06 3.746e-06 4.372e-06 4.998e-06 5.624e-06 6.25e-06 6.876e-06 7.201e-06 7.927e-06 8.653e-06 9.279e-06 1.229e-05 1.2605e-05
compose read_codes values 0 1 3 7 15 7 3 1 0 0 3 3 1 3 15 0 3
compose ready_times values 2.6e-07 3.41e-07 6.16e-07 8.86e-07 9.67e-07 1.242e-06 1.512e-06 1.593e-06 1.868e-06 2.138e-06 2.219e-06 2.494e-06 2.764e-06 2.845e-06 3.12e-06 3.39e-06 3.471e-06 3.746e-06 4.016e-06 4.097e-06 4.372e-06 4.642e-06 4.723e-06 4.998e-06 5.268e-06 5.349e-06 5.624e-06 5.894e-06 5.975e-06 6.25e-06 6.52e-06 6.601e-06 6.876e-06 7.201e-06 7.571e-06 7.652e-06 7.927e-06 8.297e-06 8.378e-06 8.653e-06 8.923e-06 9.004e-06 9.279e-06 1.0289e-05 1.149e-05 1.229e-05 1.2605e-05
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
