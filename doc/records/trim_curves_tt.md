# Trim curves

Threshold of each stage at every trim code, with the other stages at code 8, for 50 ns pulses. The figures come from the Verilog-A model (module sentad_model), not from transistors. The model runs at 27 C with VDD at 1.8 V and VMON resting at 1.8 V, the conditions of the tt run of the model bench, and takes the parameters that this run measured on the transistors of every stage. Stage 1 takes a_clamp 1.101, a_switch 0.6232, ca 4.408e-14, dv 0.1346, ikeep 5e-07, irep 5e-07, k0 0.857, kf 0.4759, n_filter 1.65, rate 5.393e+05, share 0.0519, tau_g 2.316e-07. Stage 2 takes a_clamp 1.101, a_switch 0.6206, ca 4.808e-14, dv 0.1352, ikeep 5e-07, irep 5e-07, k0 0.6011, kf 0.644, n_filter 1.65, rate 3.398e+05, share 0.1415, tau_g 2.16e-07. Stage 3 takes a_clamp 1.101, a_switch 0.6235, ca 5.062e-14, dv 0.1356, ikeep 5e-07, irep 5e-07, k0 0.4031, kf 0.4138, n_filter 1.65, rate 4.285e+05, share 0.1627, tau_g 2.259e-07. Stage 4 takes a_clamp 1.101, a_switch 0.6266, ca 5.207e-14, dv 0.135, ikeep 5e-07, irep 5e-07, k0 0.2644, kf 0.4176, n_filter 1.65, rate 3.912e+05, share 0.1762, tau_g 2.65e-07. Every stage takes n_sense 1.5, vr_rest 0.6768. Parameters that the bench does not measure, such as the timers, the trim law's fixed part and the latch's feedback strength, keep the model's defaults. VMON is driven through 50 ohm, every trial starts from the operating point with CLR asserted, and the code is read 60 ns after the last pulse (1000 ns after a negative one). Thresholds are bisected to 0.05% of each stage's target.

Written by sentad/records.py (make records) in 12 CPU-s.

| Code | Q[0] (V) | Q[1] (V) | Q[2] (V) | Q[3] (V) |
|---|---|---|---|---|
| 0 | 0.0386 | 0.0596 | 0.0918 | 0.1400 |
| 1 | 0.0604 | 0.0925 | 0.1416 | 0.2162 |
| 2 | 0.0816 | 0.1242 | 0.1896 | 0.2918 |
| 3 | 0.1025 | 0.1562 | 0.2383 | 0.3677 |
| 4 | 0.1234 | 0.1883 | 0.2870 | 0.4428 |
| 5 | 0.1442 | 0.2206 | 0.3360 | 0.5215 |
| 6 | 0.1648 | 0.2529 | 0.3853 | 0.5994 |
| 7 | 0.1857 | 0.2853 | 0.4351 | 0.6756 |
| 8 | 0.2063 | 0.3182 | 0.4853 | 0.7535 |
| 9 | 0.2270 | 0.3508 | 0.5353 | 0.8322 |
| 10 | 0.2472 | 0.3829 | 0.5857 | 0.9080 |
| 11 | 0.2683 | 0.4165 | 0.6355 | 0.9866 |
| 12 | 0.2887 | 0.4496 | 0.6854 | 1.0646 |
| 13 | 0.3093 | 0.4822 | 0.7356 | 1.1415 |
| 14 | 0.3301 | 0.5154 | 0.7858 | 1.2191 |
| 15 | 0.3506 | 0.5479 | 0.8356 | 1.2963 |

## Failures

None.
