# Electrical fast transient bursts

Code after a burst of 75 pulses of 50 ns with 5 ns edges at 5 and 100 kHz, as in the burst of IEC 61000-4-4 (Electrical fast transient/burst immunity test), at code 8 and with no clear between the pulses. The amplitudes are 0.9 and 1.1 times each stage's own threshold, and -0.5 V. The figures come from the Verilog-A model (module sentad_model), not from transistors. The model runs at 27 C with VDD at 1.8 V and VMON resting at 1.8 V, the conditions of the tt run of the model bench, and takes the parameters that this run measured on the transistors of every stage. Stage 1 takes a_clamp 1.101, a_switch 0.5817, ca 4.585e-14, dv 0.1334, ikeep 5e-07, irep 5e-07, k0 0.8568, kf 0.4668, n_filter 1.6, rate 4.911e+05, share 0.06346, tau_g 2.385e-07. Stage 2 takes a_clamp 1.101, a_switch 0.5838, ca 4.696e-14, dv 0.1336, ikeep 5e-07, irep 5e-07, k0 0.6026, kf 0.6319, n_filter 1.65, rate 3.134e+05, share 0.1538, tau_g 2.242e-07. Stage 3 takes a_clamp 1.101, a_switch 0.5916, ca 4.336e-14, dv 0.1336, ikeep 5e-07, irep 5e-07, k0 0.4069, kf 0.4053, n_filter 1.6, rate 3.6e+05, share 0.1781, tau_g 2.371e-07. Stage 4 takes a_clamp 1.101, a_switch 0.5849, ca 4.044e-14, dv 0.1335, ikeep 5e-07, irep 5e-07, k0 0.2673, kf 0.4073, n_filter 1.6, rate 3.081e+05, share 0.182, tau_g 2.654e-07. Every stage takes n_sense 1.5, vr_rest 0.6781. Parameters that the bench does not measure, such as the timers, the trim law's fixed part and the latch's feedback strength, keep the model's defaults. VMON is driven through 50 ohm, every trial starts from the operating point with CLR asserted, and the code is read 60 ns after the last pulse (1000 ns after a negative one). Thresholds are bisected to 0.05% of each stage's target.

Written by sentad/records.py (make records) in 10 CPU-s.

| Rate (kHz) | Amplitude (V) | One pulse | After the burst | Same code |
|---|---|---|---|---|
| 5 | +0.1878 | 0000 | 0000 | yes |
| 5 | +0.2296 | 0001 | 0001 | yes |
| 5 | +0.2851 | 0001 | 0001 | yes |
| 5 | +0.3484 | 0011 | 0011 | yes |
| 5 | +0.4229 | 0011 | 0011 | yes |
| 5 | +0.5169 | 0111 | 0111 | yes |
| 5 | +0.6520 | 0111 | 0111 | yes |
| 5 | +0.7969 | 1111 | 1111 | yes |
| 5 | -0.5000 | 0000 | 0000 | yes |
| 100 | +0.1878 | 0000 | 0000 | yes |
| 100 | +0.2296 | 0001 | 0001 | yes |
| 100 | +0.2851 | 0001 | 0001 | yes |
| 100 | +0.3484 | 0011 | 0011 | yes |
| 100 | +0.4229 | 0011 | 0011 | yes |
| 100 | +0.5169 | 0111 | 0111 | yes |
| 100 | +0.6520 | 0111 | 0111 | yes |
| 100 | +0.7969 | 1111 | 1111 | yes |
| 100 | -0.5000 | 0000 | 0000 | yes |

## Failures

None.
