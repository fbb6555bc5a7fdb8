# Threshold against pulse width

Threshold of each stage at code 8 for pulses whose width runs from 10 to 200 ns, from the model.

| Width (ns) | Q[0] (V) | Q[1] (V) | Q[2] (V) | Q[3] (V) |
|---|---|---|---|---|
| 10 | 0.2709 | 0.4354 | above 1.1000 | 1.0813 |
| 25 | 0.2310 | 0.3750 | 0.5900 | 0.9400 |
| 50 | 0.2192 | failed | 0.5652 | 0.8940 |
| 200 | 0.2170 | 0.3588 | 0.5626 | 0.8885 |

## Failures

- Q[1] at 50 ns: the model's latches read 0010 before the first pulse
