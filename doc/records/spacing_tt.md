# Threshold after a first pulse

Threshold of a second 50 ns pulse that starts the given spacing after a first pulse has ended, with no clear between them, at code 8. The positive first pulse is 0.8 times the stage's own threshold and the negative one is -0.5 V. The first row holds the thresholds of a pulse alone. The figures come from the Verilog-A model (module sentad_model), not from transistors. The model runs at 27 C with VDD at 1.8 V and VMON resting at 1.8 V, the conditions of the tt run of the model bench, and takes the parameters that this run measured on the transistors of every stage. Stage 1 takes a_clamp 1.101, a_switch 0.6232, ca 4.408e-14, dv 0.1346, ikeep 5e-07, irep 5e-07, k0 0.857, kf 0.4759, n_filter 1.65, rate 5.393e+05, share 0.0519, tau_g 2.316e-07. Stage 2 takes a_clamp 1.101, a_switch 0.6206, ca 4.808e-14, dv 0.1352, ikeep 5e-07, irep 5e-07, k0 0.6011, kf 0.644, n_filter 1.65, rate 3.398e+05, share 0.1415, tau_g 2.16e-07. Stage 3 takes a_clamp 1.101, a_switch 0.6235, ca 5.062e-14, dv 0.1356, ikeep 5e-07, irep 5e-07, k0 0.4031, kf 0.4138, n_filter 1.65, rate 4.285e+05, share 0.1627, tau_g 2.259e-07. Stage 4 takes a_clamp 1.101, a_switch 0.6266, ca 5.207e-14, dv 0.135, ikeep 5e-07, irep 5e-07, k0 0.2644, kf 0.4176, n_filter 1.65, rate 3.912e+05, share 0.1762, tau_g 2.65e-07. Every stage takes n_sense 1.5, vr_rest 0.6768. Parameters that the bench does not measure, such as the timers, the trim law's fixed part and the latch's feedback strength, keep the model's defaults. VMON is driven through 50 ohm, every trial starts from the operating point with CLR asserted, and the code is read 60 ns after the last pulse (1000 ns after a negative one). Thresholds are bisected to 0.05% of each stage's target.

Written by sentad/records.py (make records) in 15 CPU-s.

| Spacing (ns) | First pulse | Q[0] (V) | Q[1] (V) | Q[2] (V) | Q[3] (V) |
|---|---|---|---|---|---|
| none |  | 0.2063 | 0.3182 | 0.4853 | 0.7535 |
| 20 | positive | 0.2370 | 0.3687 | 0.5615 | 0.8523 |
| 20 | negative | 0.1155 | 0.2131 | 0.3819 | 0.6609 |
| 50 | positive | 0.2325 | 0.3599 | 0.5459 | 0.8315 |
| 50 | negative | 0.1271 | 0.2275 | 0.3949 | 0.6719 |
| 100 | positive | 0.2264 | 0.3467 | 0.5254 | 0.8028 |
| 100 | negative | 0.1429 | 0.2465 | 0.4148 | 0.6872 |
| 200 | positive | 0.2185 | 0.3296 | 0.5000 | 0.7638 |
| 200 | negative | 0.1654 | 0.2737 | 0.4408 | 0.7088 |
| 500 | positive | 0.2097 | 0.3163 | 0.4831 | 0.7323 |
| 500 | negative | 0.1952 | 0.3070 | 0.4737 | 0.7395 |
| 1000 | positive | 0.2068 | 0.3177 | 0.4846 | 0.7484 |
| 1000 | negative | 0.2051 | 0.3170 | 0.4840 | 0.7525 |
| 2000 | positive | 0.2064 | 0.3181 | 0.4848 | 0.7539 |
| 2000 | negative | 0.2064 | 0.3182 | 0.4855 | 0.7546 |

## Failures

None.
