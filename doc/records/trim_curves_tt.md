# Trim curves

Threshold of each stage at every trim code, with the other stages at code 8, for 50 ns pulses. The figures come from the Verilog-A model (module sentad_model), not from transistors. The model runs at 27 C with VDD at 1.8 V and VMON resting at 1.8 V, the conditions of the tt run of the model bench, and takes the parameters that this run measured on the transistors of every stage. Stage 1 takes a_clamp 1.101, a_switch 0.5817, ca 4.585e-14, dv 0.1334, ikeep 5e-07, irep 5e-07, k0 0.8568, kf 0.4668, n_filter 1.6, rate 4.911e+05, share 0.06346, tau_g 2.385e-07. Stage 2 takes a_clamp 1.101, a_switch 0.5838, ca 4.696e-14, dv 0.1336, ikeep 5e-07, irep 5e-07, k0 0.6026, kf 0.6319, n_filter 1.65, rate 3.134e+05, share 0.1538, tau_g 2.242e-07. Stage 3 takes a_clamp 1.101, a_switch 0.5916, ca 4.336e-14, dv 0.1336, ikeep 5e-07, irep 5e-07, k0 0.4069, kf 0.4053, n_filter 1.6, rate 3.6e+05, share 0.1781, tau_g 2.371e-07. Stage 4 takes a_clamp 1.101, a_switch 0.5849, ca 4.044e-14, dv 0.1335, ikeep 5e-07, irep 5e-07, k0 0.2673, kf 0.4073, n_filter 1.6, rate 3.081e+05, share 0.182, tau_g 2.654e-07. Every stage takes n_sense 1.5, vr_rest 0.6781. Parameters that the bench does not measure, such as the timers, the trim law's fixed part and the latch's feedback strength, keep the model's defaults. VMON is driven through 50 ohm, every trial starts from the operating point with CLR asserted, and the code is read 60 ns after the last pulse (1000 ns after a negative one). Thresholds are bisected to 0.05% of each stage's target.

Written by sentad/records.py (make records) in 10 CPU-s.

| Code | Q[0] (V) | Q[1] (V) | Q[2] (V) | Q[3] (V) |
|---|---|---|---|---|
| 0 | 0.0417 | 0.0612 | 0.0864 | 0.1263 |
| 1 | 0.0635 | 0.0936 | 0.1343 | 0.1995 |
| 2 | 0.0845 | 0.1249 | 0.1813 | 0.2719 |
| 3 | 0.1046 | 0.1562 | 0.2283 | 0.3458 |
| 4 | 0.1261 | 0.1881 | 0.2755 | 0.4199 |
| 5 | 0.1468 | 0.2201 | 0.3240 | 0.4962 |
| 6 | 0.1674 | 0.2517 | 0.3725 | 0.5717 |
| 7 | 0.1881 | 0.2842 | 0.4208 | 0.6476 |
| 8 | 0.2087 | 0.3167 | 0.4699 | 0.7245 |
| 9 | 0.2292 | 0.3489 | 0.5197 | 0.8007 |
| 10 | 0.2496 | 0.3815 | 0.5675 | 0.8759 |
| 11 | 0.2705 | 0.4146 | 0.6184 | 0.9535 |
| 12 | 0.2911 | 0.4474 | 0.6673 | 1.0294 |
| 13 | 0.3117 | 0.4804 | 0.7168 | 1.1056 |
| 14 | 0.3324 | 0.5129 | 0.7670 | 1.1818 |
| 15 | 0.3530 | 0.5457 | 0.8164 | 1.2573 |

## Failures

None.
