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

## Results

All figures below come from the schematic (no layout is drawn yet), from
`signoff run signoff/sentad.toml` as CI runs it, with junction areas and
estimated wire loads. The limits are the specification's.

RESULTS_TABLE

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

TIMING_SECTION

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
