sentad negative pulses across the end of clear and wake-up

.include cells/sentad.sp
.include benches/fixture.sp

.param vdd=1.8 vmon=1.8
.option noinit klu itl1=500

* -0.5 V pulses that start 45 ns before CLR falls (80 ns and 300 ns CLR), and 45 ns and 20 ns
* before the bypass opens at the end of the wake interval at tt (572 ns after PD release, 698 ns at ss_cold, 468 ns at ff_hot)
vvmon vmon_drive 0 pwl(0 {vmon} 1035n {vmon} 1040n {vmon-0.5} 1080n {vmon-0.5} 1085n {vmon}
+ 3255n {vmon} 3260n {vmon-0.5} 3300n {vmon-0.5} 3305n {vmon}
+ 7527n {vmon} 7532n {vmon-0.5} 7572n {vmon-0.5} 7577n {vmon}
+ 11052n {vmon} 11057n {vmon-0.5} 11097n {vmon-0.5} 11102n {vmon})
vclr clr_drive 0 pwl(0 {vdd} 300n {vdd} 301n 0 1000n 0 1001n {vdd} 1080n {vdd} 1081n 0
+ 2000n 0 2001n {vdd} 2300n {vdd} 2301n 0 3000n 0 3001n {vdd} 3300n {vdd} 3301n 0
+ 4300n 0 4301n {vdd} 4600n {vdd} 4601n 0)
vpd pd_drive 0 pwl(0 0 5000n 0 5001n {vdd} 7000n {vdd} 7001n 0 8500n 0 8501n {vdd} 10500n {vdd} 10501n 0)

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(xdut.byp) v(vdd)
tran 5n 12000n 0 5n

let half = v(vdd)[0] / 2
meas tran wake_end_1 when v(xdut.byp)=half fall=6
meas tran wake_end_2 when v(xdut.byp)=half fall=7
echo wake interval ends $&wake_end_1 s and $&wake_end_2 s

* bits seen set after each pulse until the next clear
compose starts values 1085n 3305n 7577n 11102n
compose stops values 2000n 4300n 8500n 12000n
let bits = 0
let event = 0
while event < 4
  let from = starts[event]
  let to = stops[event]
  meas tran peak_q0 max v(q0) from=$&from to=$&to
  meas tran peak_q1 max v(q1) from=$&from to=$&to
  meas tran peak_q2 max v(q2) from=$&from to=$&to
  meas tran peak_q3 max v(q3) from=$&from to=$&to
  let set_bits = (peak_q0 gt half) + (peak_q1 gt half) + (peak_q2 gt half) + (peak_q3 gt half)
  echo event $&event bits set $&set_bits
  let bits = bits + set_bits
  let event = event + 1
end
echo "bits = $&bits"
.endc
.end
