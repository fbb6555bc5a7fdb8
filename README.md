# Sentad

Sentad is a SKY130 hard macro for wearable and medical chips that turns a fast
positive overshoot on the chip's 1.8 V rail into a latched 4-bit thermometer
code. Firmware reads the code after an ESD or burst event, picks a recovery
procedure and clears it. The monitored rail enters on VMON and reaches only
MIM capacitor plates, while every transistor runs from a quiet VDD.

The technique is the CR-based transient-to-digital converter (Yen, Lin, Ker
et al., "Transient-to-Digital Converter to Detect Electrical Fast Transient
(EFT) Disturbance for System Protection Design", sections II and IV). Each of
four detectors couples VMON onto the gate of a sense NMOS through a MIM
capacitor and sets a current-limited latch. Ahead of each detector, a small
MIM capacitor into a biased diode-connected mirror steals a fixed share of
the coupled charge from the sense gate, and the mirror ratio, with a MIM
divider on the gate, sets the stage's threshold. The gate rests a trimmed
drop dV = I_sh R_sh below the voltage at which its sense NMOS would trip, so a
threshold follows a resistor and a current rather than a MOS threshold
voltage.

## Block diagram

```
                 +-------------------------- sentad_core (x4 stages) ---------------------------+
 VMON ---+-- Cf --> F : Md (diode, 50 nA) ==1:N==> Mo --+                                      |
         |                                              |  steals N x the filter current        |
         +-- Cc ----------------------------------------+--> G --[Mn]--> latch A/B --> buffer --+--> Q[i-1]
         |                                  Cdiv to VSS |    |                ^ keeper 500 nA   |
         |                                     R_G      |    | bypass (byp)   | clear (clri)    |
         |                             VB <---/\/\/-----+----+                                  |
         |                             |  R_sh                                                  |
         |                             VR : replica of Mn at 500 nA                             |
         +------------------------------------------------------------------------------------+
                                        ^ I_sh(code) in at VR, out at VB
 IBIAS --[PD switch]--> input mirror --> bias lines (vbp) --> four 4-bit trim DACs      sentad_bias
 PD, CLR, TRIM1..4[3:0] --> wake timer, wake replica, clear and PD gating --> clri, byp, pdi, RDY
```

## Results

All figures below come from the schematic (no layout is drawn yet), from
`signoff run signoff/sentad.toml` as CI runs it, with junction areas and
estimated wire loads. The limits are the specification's.

| Row | Limit | Result | Where |
|---|---|---|---|
| function_tt | 0 wrong codes | 0 of 17 codes wrong | tt, code 8 |
| function_trimmed | 0 wrong codes | 0 | every corner at -20 and 85 C, 1.62 and 1.98 V |
| thr1_trimmed to thr4_trimmed | within 20% | worst -4.5, +4.5, -5.9, +3.0% | same 12 points, trimmed at 27 C and 1.8 V |
| untrimmed error (printed) | none | -5.4 to +12.9, -6.8 to +10.5, -9.6 to +15.7, -12.0 to +9.6% | same 12 points, code 8 |
| code_monotonic | 0 codes | 0 | every corner |
| negative_immunity | 0 codes | 0 (gate share after the return edge 0.50 to 0.67) | every corner |
| code_monotonic_mismatch | 0 codes | 0 | tt, 10 samples |
| negative_immunity_mismatch | 0 codes | 0 | tt, 10 samples |
| ramp_rejection | 0 codes | 0 (gate share 0.42 to 0.68) | every corner |
| step_rejection | 0 codes | 0 (gate share 0.60 to 0.65) | every corner |
| wakeup_code | 0 bits | 0 | every corner |
| wakeup_armed | 0 trials | 0 | every corner |
| armed_current | at most 20 uA | 13.35 uA | tt |
| pd_current | at most 200 nA | 12.6 nA | tt, reference left on |
| model_agreement | within 10% | not built | open |
| thr1_sigma to thr4_sigma (stretch) | at most 5% | 9.3, 8.6, 23, 26% | tt, 30 samples, code 8 |

The project adds rows of its own. The thresholds at code 8 at tt must each
lie within 20% of their targets, and they read 0.2067, 0.3257, 0.5155 and
0.7929 V (+3.3, +1.8, +3.1 and -0.9%). A -0.5 V pulse that starts shortly
before CLR falls or the wake interval ends sets no bit (negative_overlap,
every corner). The
rejection bench prints tau_G of stage 1 as 246 ns at tt, 305 ns at ss_cold
and 194 ns at ff_hot. The planted fault that exchanges the mirror ratios of
stages 2 and 3 gives 7 wrong codes in function_tt.

The rows of the specification that call for extracted transistors are met
on the schematic only, because no layout is drawn yet. The control logic,
the model and the layout are open items.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VMON | input | monitored rail, 1.62 to 1.98 V, reaches MIM bottom plates only |
| VDD, VSS | supply | quiet supply, 1.62 to 1.98 V |
| IBIAS | input | 1 uA sunk from the SoC reference, pin near 0.6 V, held at VDD in power-down |
| PD | input | power-down, active high |
| CLR | input | clear, active high, level sensitive |
| TRIM1[3:0] to TRIM4[3:0] | input | per-stage threshold trim, code 8 nominal, changed only while CLR is asserted |
| Q[3:0] | output | thermometer code, Q[0] is the 0.20 V stage, 1 means detected |
| RDY | output | high once armed after PD release |

IBIAS must be settled before PD falls. A reference that is stopped in
power-down and restarts slowly leaves too little current in the trim DACs
when the wake interval ends, so bits could set while RDY is high. A trim
change is made only while CLR is asserted, and CLR is held for at least
300 ns after it so that the bypass switches re-arm the sense gates.

## Running

`make` runs the function bench at the typical corner and prints its code
table. `make test` runs the Python tests and then `signoff run` on every
configuration in signoff/. CI runs `.ci/run`, which installs what it needs,
calls `make test` and prints the open items.

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice and the SKY130 PDK under `PDK_ROOT`. Only
`SIGNOFF PASS`, the last line of a run, is signed off. A run that ends
`SIGNOFF OPEN` has every failure on the list of open items in
signoff/pending, each with its reason and best figure.

## Simulation time

A trial is one pulse from its own operating point with CLR asserted. The
trim bench at tt (85 C, 1.98 V) ran 120 trials and the function sequence in
512 CPU-s during the last CI run, about 3.5 CPU-s a trial, more than twice
the plan's 1.5 s. The trim, monotonic and thresholds benches take most of
the time, and `make test` took 2139 s (36 minutes) on 8 cores in that run,
above the 30 minutes aimed for. Trials were shortened by starting them from
their own operating point with a 20 ns CLR instead of 300 ns, and operating
points converge by Newton's method with a higher iteration limit instead of
gmin stepping. The next step is to run the four stages' bisections in one
transient, one pulse per stage after each 300 ns clear, which saves three
operating points in four. The CI time is listed as an open item.

## Files

| Path | Contents |
|---|---|
| cells/sentad_core.sp | the four detector stages |
| cells/sentad_bias.sp | IBIAS input, bias lines, trim DACs, wake timer, clear and PD gating, RDY |
| cells/sentad.sp | top level, instances only |
| benches/ | ngspice decks and the command benches |
| sentad/ | the benches' Python: ngspice session, bisection, trim search, code reading, shares |
| signoff/ | sign-off configuration, the specification's locked limits and the open items |
| tests/ | pytest tests, their inputs in tests/cases, and planted faults in tests/faults |
| doc/design_review.rst | the review findings and the runs that cover them |
| doc/design_notes.rst | design failures met in simulation, with cause and fix |
