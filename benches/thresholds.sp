sentad thresholds at mid trim code

.include cells/sentad.sp
.include benches/fixture.sp
.include benches/trial.sp

.param vdd=1.8 vmon=1.8
.option noinit klu itl1=500 bypass=1 trtol=15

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

* bisection of each threshold from 0.6 to 1.4 times its target, six trials each
compose targets values 0.20 0.32 0.50 0.80
let thresholds = vector(4)
let stage = 0
while stage < 4
  let low = 0.6 * targets[stage]
  let high = 1.4 * targets[stage]
  let step = 0
  while step < 6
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

let thr1_v = thresholds[0]
let thr2_v = thresholds[1]
let thr3_v = thresholds[2]
let thr4_v = thresholds[3]
let thr1_err_pct = 100 * (thr1_v - 0.20) / 0.20
let thr2_err_pct = 100 * (thr2_v - 0.32) / 0.32
let thr3_err_pct = 100 * (thr3_v - 0.50) / 0.50
let thr4_err_pct = 100 * (thr4_v - 0.80) / 0.80
print thr1_v thr2_v thr3_v thr4_v
print thr1_err_pct thr2_err_pct thr3_err_pct thr4_err_pct
.endc

.end
