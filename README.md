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
MIM capacitor into a biased diode-connected mirror steals a share of the
coupled charge from the sense gate, and the mirror ratio, with a MIM divider
on the gate, sets the stage's threshold. The gate rests a trimmed drop
dV = I_sh R_sh below the voltage at which its sense NMOS would trip, so a
threshold follows a resistor and a current rather than a MOS threshold
voltage. The core is drawn in Magic from the kit's device generators, and
every row below is simulated on its extracted netlist.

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
                                              I_sh = (2 + code) x 100 nA into R_sh = 132 kohm
 PD, CLR, TRIM1..4[3:0] --> wake timer, wake replica, clear and PD gating --> clri, byp, pdi, RDY
```

## Results

The figures below come from the CI run (`.ci/run` on a clean clone, 163
CPU-minutes and 26 minutes on 8 cores; a second run of the same design,
with only the documents and the reach table's reader changed, gave the same
figures in 209 CPU-minutes and 34 minutes), which ended SIGNOFF OPEN on the
macro, with only the two width rows open at ss_cold, and SIGNOFF PASS on the
other configurations. sentad_core is simulated from its
extracted netlist (Magic, capacitance only) and sentad_bias, which is not
drawn, from its schematic with junction areas and estimated wire loads. The
limits are the specification's. The margin is the limit over the worst
figure, given where the limit is not a count of zero.

| Row | Limit | Worst figure | Where | Margin |
|---|---|---|---|---|
| function_tt | 0 wrong codes | 0 of 17 codes and 47 RDY levels wrong | tt, code 8 | |
| function_trimmed | 0 wrong codes | 0 | every corner, supply and temperature | |
| thr1_trimmed | within 20% | +7.8% (range -4.7 to +7.8%) | tt, 85 C, 1.62 V | 2.6 |
| thr2_trimmed | within 20% | -4.7% (range -4.7 to +1.6%) | ss_cold, -20 C, 1.98 V | 4.3 |
| thr3_trimmed | within 20% | -4.7% (range -4.7 to +1.6%) | ss_cold, -20 C, 1.98 V | 4.3 |
| thr4_trimmed | within 20% | -4.7% and +4.7% | tt, -20 C, 1.98 V and ss_cold, -20 C, 1.62 V | 4.3 |
| untrimmed error (printed) | none | +4.7, +1.6, -1.6, -4.7% at tt; +14.1, +10.9, +7.8, +4.7% at ss_cold; -4.7, -7.8, -10.9, -14.1% at ff_hot | code 8, each corner's own supply and temperature | |
| code_monotonic | 0 codes | 0 | every corner | |
| negative_immunity | 0 codes | 0 (gate share after the return edge 0.52 to 0.72) | every corner, 50 ns pulses with 5 ns edges | |
| code_monotonic_mismatch | 0 codes | 0 | tt, 10 samples | |
| negative_immunity_mismatch | 0 codes | 0 | tt, 10 samples | |
| ramp_rejection | 0 codes | 0 (gate share 0.57 to 0.78) | every corner | |
| step_rejection | 0 codes | 0 (gate share 0.63 to 0.67) | every corner | |
| wakeup_code | 0 bits | 0 | every corner | |
| wakeup_armed | 0 trials | 0 | every corner | |
| armed_current | at most 20 uA | 13.23 uA | tt | 1.51 |
| pd_current | at most 200 nA | 13.4 nA | tt, reference left on | 15 |
| model_agreement | within 10% | -3.6% (range -3.6 to +1.3%) | ff_hot, model against extracted core | 2.8 |
| ctrl_bench | 0 failures | 0 | controller around the model | |
| ctrl_reset | 0 unknown outputs | 0 | Icarus | |
| flow_route | 0 violations | 0 | ORFS sky130hd | |
| flow_derate | at least 5% | 5% | ORFS sky130hd | |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 13.20 and 0.64 ns | ss_100C_1v60, 50 MHz | |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 15.10 and 0.19 ns | ff_n40C_1v95, 50 MHz | |
| thr1_sigma to thr4_sigma (stretch) | at most 5% | 7.0, 9.7, 6.5, 7.5% | tt, 30 samples, code 8 | missed |

The project adds rows of its own.

| Row | Limit | Worst figure | Where | Margin |
|---|---|---|---|---|
| thr1_mid_code to thr4_mid_code | within 20% | +4.7, +1.6, -1.6, -4.7% | tt, code 8 | 4.3 |
| trimmed_mismatch | within 20% | -14.1% | tt, 10 samples, each trimmed | 1.4 |
| negative_overlap | 0 bits | 0 | every corner, pulses 45 and 20 ns before each corner's own bypass edge | |
| model_own_thr1 | within 20% | +10.3% (range -5.8 to +10.3%) | ss process at 27 C and 1.8 V, model | 1.9 |
| model_thr2 to model_thr4 | within 10% | -4.3, -4.4, -4.2% | ff_hot, model against extracted core, 50 ns | 2.3 |
| model_width_thr1 | within 10% | -6.2% (range -6.2 to -3.0%) | ff_hot, model against extracted core, Q[0] at 25 ns | 1.6 |
| width_thr1 | within 10% | +12.4% (+8.7% at tt, +5.5% at ff_hot) | ss_cold, Q[0] at 25 ns over 50 ns, code 8 | missed (open item) |
| width_thr4 | within 10% | +11.8% (+6.8% at tt, +3.0% at ff_hot) | ss_cold, Q[3] at 25 ns over 50 ns, code 8 | missed (open item) |
| latch_feedback | at most 1% | 0.0018% | ff_hot, three-sigma point of the latch devices | 570 |
| latch_onset | at least 0.25 V | 0.270 V (0.392 V at tt, 0.549 V at ss_cold) | ff_hot, three-sigma point of the latch devices | 1.08 |
| latch_trip | within 1% | +0.43% (range +0.37 to +0.43%) | ss_cold, slow gate ramp | 2.3 |
| core_codes (drawn core alone) | 0 codes | 0 | every corner | |

The trim reach is printed at ff_hot, where the untrimmed thresholds are
lowest, against each stage's untrimmed error less three sigma of its
mismatch (the 30 samples at tt): code 15 corrects down to -38.5, -38.5,
-38.5 and -40.3% of untrimmed error, and the need is -25.6, -36.8, -30.4 and
-36.7%, so every stage has 1.7 to 12.8 points of margin at a bisection step
of 3.1%.

The drawn core passes DRC (KLayout deck and Magic's full rules) and LVS with
136 devices, covers 43,794 um2 and carries 1,891 fF of extracted wiring. The
rejection bench prints tau_G of stage 1 as 281 ns at tt, 345 ns at ss_cold
and 234 ns at ff_hot. The trim codes of the 10 mismatch samples all lie
between 6 and 10. Each planted fault is caught: the exchanged divider counts
of stages 2 and 3 fail function_tt, one Cf unit of stage 2 strapped to
stage 3 fails LVS of the drawn core, stage 1's R_sh drawn at half length
moves the model's own Q[0] threshold to -37 to -45% and fails
model_own_thr1, and a CLR pulse of one clock from the controller fails
ctrl_bench.

The latch node rests at its clamp (1.10 V at tt), and regeneration starts
0.27 V below it at ff_hot even at the three-sigma point of the latch
devices, so no latch rests set. A pulse 25 ns wide needs 6.8 to 8.7% more
amplitude than a 50 ns one at tt and 3.0 to 5.5% at ff_hot. At ss_cold it
needs 11.8 to 12.4% more, above the 10% of the width rows, because the latch
inverter's PMOS conducts only late on a 1.62 V supply (design notes).

The crossings of corners that the locked corners do not visit were run once
outside CI (`make crossed`) on the first release's latch, and their results
are in the design review. The one that failed and was mended, wake-up at
ss, -20 C and 1.62 V with low resistors and capacitors, is kept in CI as the
configuration sentad_wake_crossing, where wakeup_code and wakeup_armed are
met.

![Drawn sentad_core](doc/sentad_core_layout.png)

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
| RDY | output | high while armed: low in power-down, through the wake interval and while the latches are held clear |

IBIAS must be settled before PD falls. A reference that is stopped in
power-down and restarts slowly leaves too little current in the trim DACs
when the wake interval ends, so bits could set while RDY is high. PD must
also be high while VDD ramps up, and fall only once VDD and IBIAS have
settled. The start kick of the bias lines acts on a falling edge of PD, so
a power-up with PD low can leave a false code with RDY high until CLR. A
trim change is made only while CLR is asserted, and CLR is held for at
least 500 ns after it. That much CLR leaves part of a move of several codes
on the sense gates, so after a change to a lower code the thresholds read
high at first. The controller sentad_ctrl drives PD high from its reset
until its reference-ready input is asserted, and a trim load keeps CLR for
25 clocks of 50 MHz after the code changes. The datasheet
(doc/datasheet.rst) gives the timing, the controller's ports and the
firmware sequence.

## Running

`make` compiles the model with OpenVAF into build/models/sentad.osdi and
runs the function bench at the typical corner and prints its code table.
`make layout` draws the core into build/layout with Magic. `make test` runs
the Python tests and then `signoff run` on every configuration in signoff/
(the macro with the model, the controller and its flow, the drawn core with
DRC, LVS and extraction, and the wake-up crossing). CI runs `.ci/run`, which
installs what it needs, calls `make test`, prints its wall time and the CPU
time of its children and the open items, and ends with each configuration's
verdict and any failed item that is not open (the whole output stays in
build/ci.log). After the sign-off, `.ci/run` also prints the trim reach of
each stage at ff_hot against its untrimmed error less three sigma of its
mismatch (`python3 -m sentad.reach build/signoff/sentad/spec`), from the
same run's rejection bench and 30 mismatch samples.

Three targets are not part of CI. `make crossed` runs the configurations in
signoff/crossed at the corner crossings that the locked corners do not
visit. `make records` runs the long records on the model (trim curves,
threshold against pulse width and against the spacing after a first pulse,
EFT bursts) with the parameters that the model bench measures at
`RECORD_CORNER` (tt by default), into doc/records. The defaults of the
model's parameters in models/sentad.va are not the measured set of any
corner, and the model's figures hold with the parameters that the model
bench measures at the corner in use. `make plots` draws the
datasheet's plots from a signoff run of the macro in `SPEC_DIR` (by default
build/signoff/sentad/spec) and the layout's picture. It needs matplotlib,
which the design machines do not carry, for example in a virtual
environment outside the project:
`python3 -m venv /tmp/plotenv && /tmp/plotenv/bin/pip install matplotlib`,
then `make plots DATASHEET_PYTHON=/tmp/plotenv/bin/python`.

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice, Magic, OpenVAF, Icarus Verilog,
OpenROAD-flow-scripts under `FLOW_HOME` and the SKY130 PDK under
`PDK_ROOT`. Only `SIGNOFF PASS`, the last line of a run, is signed off. A
run that ends `SIGNOFF OPEN` has every failure on the list of open items in
signoff/pending, each with its reason and best figure.

## Simulation time

A trial is one pulse from its own operating point with CLR asserted, about
340 ns of transient; the code is read 60 ns after the pulse ends. In the CI
run, `.ci/run` took 163 CPU-minutes and 26 minutes on 8 cores, and 209
CPU-minutes and 34 minutes in a second run of the same design an hour
later, over the 120 CPU-minutes that this part of the work aimed at and over
the second release's 150 (open items). CPU time on this machine varies by
more than a third between identical runs: the same 16-trial bisection of
one mismatch sample took 42 to 70 CPU-s in runs one after the other on an
otherwise idle machine. The table is from the first run. The command benches report their own CPU time:

| Bench | Runs | CPU-minutes | Trials a run |
|---|---|---|---|
| trim | 12 | 41.0 | 20 for the search, 13 at the corner, the function sequence |
| monotonic | 13 | 32.3 | 20 for the search, 12 transitions, 20 grid pulses, 4 negative pulses |
| thresholds | 31 | 30.4 | 16 |
| overlap | 3 | 11.3 | two long transients |
| rejection | 3 | 7.6 | 20 for the search, 16 untrimmed, 16 at code 15, 3 long trials |
| model | 3 | 5.6 | 28 to 36 on the transistors, 60 to 72 on the model |
| model_own | 3 | 1.7 | 7 on the transistors, 12 on the model |
| width | 3 | 2.9 | 22 |
| latch | 3 | 2.5 | 14 runs on the core alone |
| ctrl, ctrl_reset, flow | 1 each | 3.6 | the flow is nearly all of it |
| function, wakeup, supply decks, faults, layout, the drawn core's checks, the wake crossing and pytest | | about 24 | |

A search that ends next to an end of its bracket costs one or a few trials
more than the counts above. The trim search uses the trim's linearity: four
pulses at the target find the boundary code and one more pulse decides the
nearer of two codes, 5 trials a stage instead of 14. Bisections start over a
bracket just wide enough for most thresholds at a 3.1% resolution, and grow
by one bracket of the same width only where every trial falls on one side.
Pulse trials run with device bypass and a looser truncation error, and runs
that depend on the wake or clear-hold timers keep the default options with
step marks over those windows, from a source loaded with the deck. The
function sequence carries marks 3 ns apart over every clear hold, which
added about 26 CPU-s to each of its 14 runs.

Every trial checks its own start and its result. ngspice's gmin stepping
can end an operating point on a state that is no solution without printing
an error, so no main bias line may move by more than 10 mV in the first
10 ns, while every source holds still; a trial that fails runs again with
spice3 gmin stepping and then with 3,000 Newton iterations, and stops its
bench if both fail (two retries in each run at ss_cold in the CI run).
Every latch must read clear 2 ns before the excursion, and every stage that
reads set after a pulse must have had its gate above its VR at rest; a
trial that fails either runs again with the default tolerances (two in the
CI run, both at ff_hot).

## Files

| Path | Contents |
|---|---|
| cells/sentad_core.sp | the four detector stages |
| cells/sentad_bias.sp | IBIAS input, bias lines, trim DACs, wake timer, clear and PD gating, RDY |
| cells/sentad.sp | top level, instances only |
| models/sentad.va | Verilog-A model of the macro, compiled by OpenVAF |
| rtl/sentad_ctrl.sv | the synchronous controller beside the macro |
| benches/ | ngspice decks and the command benches, benches/core.sp for the drawn core alone |
| sentad/ | the benches' Python: ngspice session, bisection, code reading, shares, the latch's device matching and onset (sentad/latch.py), the model's parameter fits, the controller's and the flow's checks, the production trim search (sentad/trim.py), the trim reach table (sentad/reach.py), the model records and the datasheet plots |
| layout/sentad_core.tcl | the core drawn from the kit's device generators, and layout/plot.py for its picture |
| signoff/ | sign-off configurations of the macro and the drawn core, the specification's locked limits and the open items |
| signoff/crossed/ | configurations at the corner crossings, run once outside CI |
| tests/ | pytest tests, their inputs in tests/cases, and planted faults in tests/faults |
| doc/design_review.rst | the review findings and the runs that cover them |
| doc/design_notes.rst | design failures met in simulation, with cause and fix |
| doc/datasheet.rst | the datasheet, with its plots in doc/ and the model records in doc/records |
