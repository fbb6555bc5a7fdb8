# Threshold against pulse width

Threshold of each stage at code 8 for pulses whose width, counted from the middle of each 5 ns edge, runs from 10 to 200 ns. The figures come from the Verilog-A model (module sentad_model), not from transistors. The model runs at 27 C with VDD at 1.8 V and VMON resting at 1.8 V, the conditions of the tt run of the model bench, and takes the parameters that this run measured on the transistors of every stage. Stage 1 takes a_clamp 1.101, a_switch 0.6232, ca 4.408e-14, dv 0.1346, ikeep 5e-07, irep 5e-07, k0 0.857, kf 0.4759, n_filter 1.65, rate 5.393e+05, share 0.0519, tau_g 2.316e-07. Stage 2 takes a_clamp 1.101, a_switch 0.6206, ca 4.808e-14, dv 0.1352, ikeep 5e-07, irep 5e-07, k0 0.6011, kf 0.644, n_filter 1.65, rate 3.398e+05, share 0.1415, tau_g 2.16e-07. Stage 3 takes a_clamp 1.101, a_switch 0.6235, ca 5.062e-14, dv 0.1356, ikeep 5e-07, irep 5e-07, k0 0.4031, kf 0.4138, n_filter 1.65, rate 4.285e+05, share 0.1627, tau_g 2.259e-07. Stage 4 takes a_clamp 1.101, a_switch 0.6266, ca 5.207e-14, dv 0.135, ikeep 5e-07, irep 5e-07, k0 0.2644, kf 0.4176, n_filter 1.65, rate 3.912e+05, share 0.1762, tau_g 2.65e-07. Every stage takes n_sense 1.5, vr_rest 0.6768. Parameters that the bench does not measure, such as the timers, the trim law's fixed part and the latch's feedback strength, keep the model's defaults. VMON is driven through 50 ohm, every trial starts from the operating point with CLR asserted, and the code is read 60 ns after the last pulse (1000 ns after a negative one). Thresholds are bisected to 0.05% of each stage's target.

Written by sentad/records.py (make records) in 7 CPU-s.

| Width (ns) | Q[0] (V) | Q[1] (V) | Q[2] (V) | Q[3] (V) |
|---|---|---|---|---|
| 10 | 0.2507 | 0.3796 | 0.5810 | 0.9200 |
| 20 | 0.2223 | 0.3392 | 0.5180 | 0.8161 |
| 30 | 0.2126 | 0.3255 | 0.4972 | 0.7781 |
| 50 | 0.2063 | 0.3182 | 0.4853 | 0.7535 |
| 75 | 0.2057 | 0.3177 | 0.4844 | 0.7498 |
| 100 | 0.2057 | 0.3177 | 0.4844 | 0.7498 |
| 150 | 0.2057 | 0.3177 | 0.4844 | 0.7498 |
| 200 | 0.2056 | 0.3177 | 0.4844 | 0.7498 |

## Failures

None.
