# Threshold against pulse width

Threshold of each stage at code 8 for pulses whose width, counted from the middle of each 5 ns edge, runs from 10 to 200 ns. The figures come from the Verilog-A model (module sentad_model), not from transistors. The model runs at 27 C with VDD at 1.8 V and VMON resting at 1.8 V, the conditions of the tt run of the model bench, and takes the parameters that this run measured on the transistors of every stage. Stage 1 takes a_clamp 1.101, a_switch 0.5817, ca 4.585e-14, dv 0.1334, ikeep 5e-07, irep 5e-07, k0 0.8568, kf 0.4668, n_filter 1.6, rate 4.911e+05, share 0.06346, tau_g 2.385e-07. Stage 2 takes a_clamp 1.101, a_switch 0.5838, ca 4.696e-14, dv 0.1336, ikeep 5e-07, irep 5e-07, k0 0.6026, kf 0.6319, n_filter 1.65, rate 3.134e+05, share 0.1538, tau_g 2.242e-07. Stage 3 takes a_clamp 1.101, a_switch 0.5916, ca 4.336e-14, dv 0.1336, ikeep 5e-07, irep 5e-07, k0 0.4069, kf 0.4053, n_filter 1.6, rate 3.6e+05, share 0.1781, tau_g 2.371e-07. Stage 4 takes a_clamp 1.101, a_switch 0.5849, ca 4.044e-14, dv 0.1335, ikeep 5e-07, irep 5e-07, k0 0.2673, kf 0.4073, n_filter 1.6, rate 3.081e+05, share 0.182, tau_g 2.654e-07. Every stage takes n_sense 1.5, vr_rest 0.6781. Parameters that the bench does not measure, such as the timers, the trim law's fixed part and the latch's feedback strength, keep the model's defaults. VMON is driven through 50 ohm, every trial starts from the operating point with CLR asserted, and the code is read 60 ns after the last pulse (1000 ns after a negative one). Thresholds are bisected to 0.05% of each stage's target.

Written by sentad/records.py (make records) in 5 CPU-s.

| Width (ns) | Q[0] (V) | Q[1] (V) | Q[2] (V) | Q[3] (V) |
|---|---|---|---|---|
| 10 | 0.2550 | 0.3796 | 0.5615 | 0.8773 |
| 20 | 0.2259 | 0.3387 | 0.5009 | 0.7785 |
| 30 | 0.2156 | 0.3248 | 0.4812 | 0.7443 |
| 50 | 0.2087 | 0.3167 | 0.4699 | 0.7245 |
| 75 | 0.2074 | 0.3159 | 0.4693 | 0.7218 |
| 100 | 0.2074 | 0.3160 | 0.4693 | 0.7218 |
| 150 | 0.2074 | 0.3160 | 0.4693 | 0.7218 |
| 200 | 0.2074 | 0.3159 | 0.4693 | 0.7218 |

## Failures

None.
