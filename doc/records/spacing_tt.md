# Threshold after a first pulse

Threshold of a second 50 ns pulse that starts the given spacing after a first pulse has ended, with no clear between them, at code 8. The positive first pulse is 0.8 times the stage's own threshold and the negative one is -0.5 V. The first row holds the thresholds of a pulse alone. The figures come from the Verilog-A model (module sentad_model), not from transistors. The model runs at 27 C with VDD at 1.8 V and VMON resting at 1.8 V, the conditions of the tt run of the model bench, and takes the parameters that this run measured on the transistors of every stage. Stage 1 takes a_clamp 1.101, a_switch 0.5817, ca 4.585e-14, dv 0.1334, ikeep 5e-07, irep 5e-07, k0 0.8568, kf 0.4668, n_filter 1.6, rate 4.911e+05, share 0.06346, tau_g 2.385e-07. Stage 2 takes a_clamp 1.101, a_switch 0.5838, ca 4.696e-14, dv 0.1336, ikeep 5e-07, irep 5e-07, k0 0.6026, kf 0.6319, n_filter 1.65, rate 3.134e+05, share 0.1538, tau_g 2.242e-07. Stage 3 takes a_clamp 1.101, a_switch 0.5916, ca 4.336e-14, dv 0.1336, ikeep 5e-07, irep 5e-07, k0 0.4069, kf 0.4053, n_filter 1.6, rate 3.6e+05, share 0.1781, tau_g 2.371e-07. Stage 4 takes a_clamp 1.101, a_switch 0.5849, ca 4.044e-14, dv 0.1335, ikeep 5e-07, irep 5e-07, k0 0.2673, kf 0.4073, n_filter 1.6, rate 3.081e+05, share 0.182, tau_g 2.654e-07. Every stage takes n_sense 1.5, vr_rest 0.6781. Parameters that the bench does not measure, such as the timers, the trim law's fixed part and the latch's feedback strength, keep the model's defaults. VMON is driven through 50 ohm, every trial starts from the operating point with CLR asserted, and the code is read 60 ns after the last pulse (1000 ns after a negative one). Thresholds are bisected to 0.05% of each stage's target.

Written by sentad/records.py (make records) in 11 CPU-s.

| Spacing (ns) | First pulse | Q[0] (V) | Q[1] (V) | Q[2] (V) | Q[3] (V) |
|---|---|---|---|---|---|
| none |  | 0.2087 | 0.3167 | 0.4699 | 0.7245 |
| 20 | positive | 0.2394 | 0.3677 | 0.5436 | 0.8198 |
| 20 | negative | 0.1192 | 0.2139 | 0.3695 | 0.6295 |
| 50 | positive | 0.2348 | 0.3582 | 0.5289 | 0.8000 |
| 50 | negative | 0.1304 | 0.2272 | 0.3825 | 0.6401 |
| 100 | positive | 0.2282 | 0.3452 | 0.5094 | 0.7723 |
| 100 | negative | 0.1455 | 0.2452 | 0.4000 | 0.6554 |
| 200 | positive | 0.2209 | 0.3281 | 0.4842 | 0.7334 |
| 200 | negative | 0.1676 | 0.2716 | 0.4252 | 0.6777 |
| 500 | positive | 0.2120 | 0.3143 | 0.4665 | 0.6982 |
| 500 | negative | 0.1971 | 0.3048 | 0.4577 | 0.7084 |
| 1000 | positive | 0.2091 | 0.3160 | 0.4690 | 0.7153 |
| 1000 | negative | 0.2073 | 0.3152 | 0.4686 | 0.7221 |
| 2000 | positive | 0.2087 | 0.3167 | 0.4699 | 0.7235 |
| 2000 | negative | 0.2087 | 0.3167 | 0.4699 | 0.7245 |

## Failures

None.
