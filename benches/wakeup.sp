sentad wake-up after power-down

.include cells/sentad.sp
.include benches/fixture.sp
.include benches/trial.sp

.param vdd=1.8 vmon=1.8
.option noinit klu itl1=500

* pin capacitance of the reference route
cibias ibias 0 1p

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(vdd) v(vmon_drive)

* supply and rest levels for the altered sources
op
let rest_level = v(vmon_drive)
let half_level = v(vdd) / 2
set rest = $&rest_level
set half = $&half_level

* loop vectors go in the const plot, because each run's own plot is left behind by the next run
setplot const

* settled thresholds, five bisection steps each from 0.5 to 1.5 times the target
compose targets values 0.20 0.32 0.50 0.80
let thresholds = vector(4)
let stage = 0
while stage < 4
  let low = 0.5 * targets[stage]
  let high = 1.5 * targets[stage]
  let step = 0
  while step < 5
    let amplitude = (low + high) / 2
    let top_level = $rest + amplitude
    set top = $&top_level
    alter @vvmon[pwl] = [ 0 $rest 220n $rest 225n $top 270n $top 275n $rest ]
    tran 5n 430n 0 20n
    meas tran read_q0 find v(q0) at=425n
    meas tran read_q1 find v(q1) at=425n
    meas tran read_q2 find v(q2) at=425n
    meas tran read_q3 find v(q3) at=425n
    let bits = vector(4)
    let bits[0] = read_q0 gt $half
    let bits[1] = read_q1 gt $half
    let bits[2] = read_q2 gt $half
    let bits[3] = read_q3 gt $half
    if bits[stage]
      let high = amplitude
    else
      let low = amplitude
    end
    let step = step + 1
  end
  let thresholds[stage] = (low + high) / 2
  let stage = stage + 1
end
echo settled thresholds $&thresholds

* power-down from the operating point, CLR released under it, a pulse 1 us after the release
setplot const
let supply_level = 2 * $half
set supply = $&supply_level
alter @vpd[pwl] = [ 0 $supply 2u $supply 2.001u 0 ]
alter @vclr[pwl] = [ 0 $supply 100n $supply 101n 0 ]

* pulses at 0.9 and 1.1 times each threshold
compose factors values 0.9 1.1
let code_bits = 0
let armed_errors = 0
let stage = 0
while stage < 4
  let which = 0
  while which < 2
    let amplitude = factors[which] * thresholds[stage]
    let top_level = $rest + amplitude
    set top = $&top_level
    alter @vvmon[pwl] = [ 0 $rest 3.001u $rest 3.006u $top 3.051u $top 3.056u $rest ]
    tran 5n 3.21u 0 5n
    meas tran early_q0 max v(q0) from=2u to=3.001u
    meas tran early_q1 max v(q1) from=2u to=3.001u
    meas tran early_q2 max v(q2) from=2u to=3.001u
    meas tran early_q3 max v(q3) from=2u to=3.001u
    let code_bits = code_bits + (early_q0 gt $half) + (early_q1 gt $half) + (early_q2 gt $half) + (early_q3 gt $half)
    meas tran read_q0 find v(q0) at=3.206u
    meas tran read_q1 find v(q1) at=3.206u
    meas tran read_q2 find v(q2) at=3.206u
    meas tran read_q3 find v(q3) at=3.206u
    let code = (read_q0 gt $half) + 2 * (read_q1 gt $half) + 4 * (read_q2 gt $half) + 8 * (read_q3 gt $half)
    let wanted = (amplitude ge thresholds[0]) + 2 * (amplitude ge thresholds[1]) + 4 * (amplitude ge thresholds[2]) + 8 * (amplitude ge thresholds[3])
    if code <> wanted
      let armed_errors = armed_errors + 1
    end
    echo pulse $&amplitude after release code $&code wanted $&wanted
    let which = which + 1
  end
  let stage = stage + 1
end

print code_bits armed_errors
.endc

.end
