# Electrical fast transient bursts

Code after a burst of 75 pulses of 50 ns with 5 ns edges at 5 and 100 kHz, as in the burst of IEC 61000-4-4 (Electrical fast transient/burst immunity test), at code 8 and with no clear between the pulses. The amplitudes are 0.9 and 1.1 times each stage's own threshold, and -0.5 V. The figures come from the Verilog-A model (module sentad_model), not from transistors. The model runs at 27 C with VDD at 1.8 V and VMON resting at 1.8 V, the conditions of the tt run of the model bench, and takes the parameters that this run measured on the transistors of every stage. Stage 1 takes a_clamp 1.101, a_switch 0.6232, ca 4.408e-14, dv 0.1346, ikeep 5e-07, irep 5e-07, k0 0.857, kf 0.4759, n_filter 1.65, rate 5.393e+05, share 0.0519, tau_g 2.316e-07. Stage 2 takes a_clamp 1.101, a_switch 0.6206, ca 4.808e-14, dv 0.1352, ikeep 5e-07, irep 5e-07, k0 0.6011, kf 0.644, n_filter 1.65, rate 3.398e+05, share 0.1415, tau_g 2.16e-07. Stage 3 takes a_clamp 1.101, a_switch 0.6235, ca 5.062e-14, dv 0.1356, ikeep 5e-07, irep 5e-07, k0 0.4031, kf 0.4138, n_filter 1.65, rate 4.285e+05, share 0.1627, tau_g 2.259e-07. Stage 4 takes a_clamp 1.101, a_switch 0.6266, ca 5.207e-14, dv 0.135, ikeep 5e-07, irep 5e-07, k0 0.2644, kf 0.4176, n_filter 1.65, rate 3.912e+05, share 0.1762, tau_g 2.65e-07. Every stage takes n_sense 1.5, vr_rest 0.6768. Parameters that the bench does not measure, such as the timers, the trim law's fixed part and the latch's feedback strength, keep the model's defaults. VMON is driven through 50 ohm, every trial starts from the operating point with CLR asserted, and the code is read 60 ns after the last pulse (1000 ns after a negative one). Thresholds are bisected to 0.05% of each stage's target.

Written by sentad/records.py (make records) in 12 CPU-s.

| Rate (kHz) | Amplitude (V) | One pulse | After the burst | Same code |
|---|---|---|---|---|
| 5 | +0.1857 | 0000 | 0000 | yes |
| 5 | +0.2270 | 0001 | 0001 | yes |
| 5 | +0.2864 | 0001 | 0001 | yes |
| 5 | +0.3501 | 0011 | 0011 | yes |
| 5 | +0.4367 | 0011 | 0011 | yes |
| 5 | +0.5338 | 0111 | 0111 | yes |
| 5 | +0.6782 | 0111 | 0111 | yes |
| 5 | +0.8289 | 1111 | 1111 | yes |
| 5 | -0.5000 | 0000 | 0000 | yes |
| 100 | +0.1857 | 0000 | 0000 | yes |
| 100 | +0.2270 | 0001 | 0001 | yes |
| 100 | +0.2864 | 0001 | 0001 | yes |
| 100 | +0.3501 | 0011 | 0011 | yes |
| 100 | +0.4367 | 0011 | 0011 | yes |
| 100 | +0.5338 | 0111 | 0111 | yes |
| 100 | +0.6782 | 0111 | 0111 | yes |
| 100 | +0.8289 | 1111 | 1111 | yes |
| 100 | -0.5000 | 0000 | 0000 | yes |

## Failures

None.
