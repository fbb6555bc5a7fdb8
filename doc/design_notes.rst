Design notes
============

Each note records a design failure met in simulation, its cause and the fix.
The runs were made at tt on the schematic unless a note names a corner.

Core
----

Slow latch from an idle keeper
   The keeper first sat in series with the latch inverter's PMOS, so node A
   rested at VDD with the keeper in triode. As A fell, the keeper's large
   channel coupled into vbp and its current rose instead of holding 500 nA.
   The trip needed 57 mV beyond dV and thr1 came out 18% high. A clamp now
   takes the keeper current at rest and the keeper alone pulls A up, so it
   stays saturated in both states. The trip overdrive fell to about 13 mV.

Clamp level at the corners
   A clamp of two NMOS diodes held A at 1.56 V at ss_cold on a 1.62 V
   supply, which put the keeper near triode again and moved the trip by
   38 mV. A single PMOS clamp tracks the corners. The latch inverter's PMOS
   was then lengthened to 0.42/2 um, because the clamped level drew 20 uA of
   crowbar current at ff_hot through the short device.

The filter steals its whole charge
   The first sizing took s as eta during the edge and set N Cf/Cc to 1.1.
   The mirror keeps pulling after the edge while F discharges, so the whole
   N Cf A is removed, G_3 and G_4 fell below VB within the flat top, and
   stages 3 and 4 never set below 1.2 V. N Cf/Cc is now at most 0.5, with a
   smaller MIM unit, and the divider provides the rest of the ladder.

Power-down current of the latch
   With vbp parked at VDD the keeper is off, node A floated to 0.68 V and
   the latch inverters drew 1.5 uA. Pulling A high then turned the clamp on
   (92 uA). The clamp gate now goes to pdi and a PMOS from a local pdi
   inverter pulls A high, which leaves 2 nA in the core.

Wide PMOS sources fall in another model bin
   A pfet_01v8 of W=5 L=4 carries 75 nA where five W=1 L=4 units carry
   250 nA at the same gate voltage, and nf=5 selects a bin on which ngspice
   aborts. Every PMOS current source is built from copies of the unit.

Threshold spread from the filter mirror's standing current
   The first cut spread its untrimmed thresholds by 9.3, 8.6, 23 and 26%
   sigma over mean (30 samples). A run that shifted one device's threshold
   voltage by 10 mV and bisected the threshold again showed that a 10 mV
   shift on the filter diode of stage 3 moved its threshold by 29%, and its
   PMOS bias by 17%. The mirror's standing output (six units of 50 nA)
   against its return leg flows through R_G and R_sh, so a few percent of
   mismatch moved the gate's rest by tens of millivolts. Stages 3 and 4 now
   use two mirror units instead of six and five, with more of the ladder in
   the MIM divider, the diode and mirror units are 2 x 1 um and the bias and
   return PMOS 2 x 8 um. The 12-sample spread at code 8 fell to 6.7, 8.5,
   8.0 and 10.9%.

Longer sense pair raises V_dyn
   The sense NMOS and its replica went from 1 x 2 um to 4 um2 each for a
   smaller pair offset. The thresholds rose by about 5% at code 8, because
   the longer device needs more overdrive to discharge node A against the
   keeper within the pulse. VR rose by 38 mV, which the wider trim range
   below needs at code 15.

Drawn core's thresholds above the schematic's
   On the first extracted core every threshold at code 8 came out about 13%
   above the schematic's, and thr1 at tt read +19.4 to +20.3% against the
   20% of its own row. Each latch node A carries about 10 fF of wiring
   against a 2 fF estimate, and each fF adds about 0.8% to V_dyn, and the
   gate wiring lowers the coupling ratio by about 5%. R_sh went from 150 to
   132 kohm (two 66 um segments) in the schematic and the layout, which
   brought the extracted thresholds at code 8 to +7.8, +4.7, +1.6 and -1.6%
   (CI run).

Latch too slow for short pulses
   On the first release's extracted core a pulse 25 ns wide needed 1.14 (Q[0])
   and 1.13 (Q[3]) times the 50 ns threshold at tt and 1.17 and 1.16 at
   ss_cold. Node A rests at the clamp (1.10 V at tt, 1.16 V at ss_cold,
   1.02 V at ff_hot) and node B only rose once A had fallen to about 0.5 V,
   because the 0.42 x 2 um inverter PMOS is weak there, and B carried 16 fF
   of wiring. The inverter PMOS went to 0.42 x 1 um, which gave 1.105 and
   1.123 at tt and 1.143 and 1.149 at ss_cold (width bench, extracted core).
   The layout then moved the latch devices between the sense fingers and
   took B off the channel below the PMOS row, which cut B's wiring from 16.3
   to 5.8 fF and A's from 9.9 to 8.6 fF, and gave 1.080 and 1.061 at tt,
   1.124 and 1.118 at ss_cold and 1.049 and 1.036 at ff_hot.

Latch inverter offset in the kit
   The kit draws the threshold of an nfet_01v8 of 0.42 x 0.15 um with 55 mV
   sigma (3.356 mV um over the root of the area, times a factor of 4.15 for
   short narrow devices), four times the plan's 13 mV. At the three-sigma
   point of the four latch devices the start of regeneration came within
   0.179 V of the clamp at ff_hot (latch bench), against 0.25 V. The
   inverter NMOS went to 0.6 x 0.3 um (17 mV sigma), which gave 0.292 V at
   ff_hot with the 1 um PMOS, and the PMOS was then shortened to 0.75 um,
   which gave 0.270 V and brought ss_cold's ratios back to 1.124 and 1.118
   (signoff sim of the width and latch benches, extracted core).

Short pulses at ss_cold
   At ss_cold the supply is 1.62 V and the clamp sits 0.46 V below it, so
   the inverter PMOS conducts only once A has fallen to about 0.6 V, while at
   ff_hot it must stay off until A is 0.25 V below a clamp of 1.02 V with
   three sigma of mismatch. The width rows are met at tt and ff_hot and
   missed at ss_cold. Tried on one stage with the extracted wiring added
   (a script run while designing, not kept as a bench): a clamp gated from
   vbp held A within 60 mV of VDD, so the keeper left saturation, and gave
   1.23; clamps of NMOS diodes moved by twice the PMOS clamp's amount over
   the corners and set the latches at release at tt and ff_hot; a
   current-source pull-up on B with a VSS-referenced NMOS input gave 1.25 to
   1.9 at 100 to 200 nA a stage, because B then rises at that current; a
   short inverter PMOS behind a 500 nA current limit gave 1.09 at ss_cold
   but drew 360 to 480 nA a stage at tt and slowed tt and ff_hot to 1.12 to
   1.14; an inverter PMOS of 0.42 x 0.6 um gave 1.118 and 1.105 at ss_cold
   on the extracted core, with 0.252 V of onset margin at ff_hot.

Thresholds not recentred
   The plan expected the faster latch to lower every threshold at code 8 by
   up to 15% and raised R_sh to about 160 kohm to recentre them. With the
   inverter sized for its offset, V_dyn fell little, and the thresholds at
   code 8 came out +7.8, +4.7, -1.6 and -4.7% at tt (thresholds bench,
   extracted core), so R_sh stays 132 kohm. Stage 1's dV could not rise much
   anyway, because the model's own Q[0] threshold at 27 C and 1.8 V on the
   ss process already reads +13.4%, against 20%.

Filter node memory after a large pulse
   With two Cf units on stages 3 and 4 the falling-amplitude part of the
   function sequence read 1111 for 0.65 V after 0.95 V and 0111 for 0.41 V
   after 0.65 V (tt, schematic). The filter node falls by Cf/(Cf + C_F) of
   the falling edge and recovers at its 50 nA bias, so with twice the Cf it
   was still low 700 ns later and the next pulse met less steal. Stages 3
   and 4 went back to one Cf unit with a larger divider, and the sequence
   read every code right at tt, ss_cold and ff_hot. The same memory still
   lowers stage 4 by 5.6% and stage 3 by 9.2% after a 0.95 V pulse at
   ss_cold with 1.98 V (extracted core, two-pulse trials below), which with
   the coarser trim left function_trimmed missed there: 0.65 V set Q[3]
   after 0.95 V. That miss came with trim codes picked from operating points
   that were no solution (below), and the row is met since they are checked.

   Twice the filter bias cut the lowering from 10% to 7% on the schematic,
   not enough alone. Restoring f while the bypass holds g met the row. A
   switch that fed more current into f alone drew n times that from g
   through the bypass switch and pulled vb4 to 17 mV, and switching balanced
   extra legs on and off stepped vbp by 13 mV. Extra legs that ran all the
   time and were steered into f and g while bypassed, and to vss while armed
   (one 2 x 2 um PMOS into f and n into g, about 110 nA each at tt), moved
   the thresholds of stages 3 and 4 by only +1.3% and +0.8% after a 0.95 V
   pulse in two-pulse trials at ss_cold, -20 C, 1.98 V on the extracted core
   (a script run while designing, not kept as a bench), and the trim bench
   read every code of function_trimmed right at all twelve points. They
   were taken out again. With them in, the operating point at ss_cold with
   27 C and 1.8 V (the trim search's conditions) came out of gmin stepping as
   a state that was no solution for some codes, the fallback to 3,000 Newton
   iterations then ran in every trial of those runs, and CI went past its
   CPU budget. They stay out, because the row is met without them once the
   operating points are checked (below).

Bias and wake-up
----------------

Trim range short of the untrimmed spread
   With I_sh = (9 + code) x 50 nA the trim corrected untrimmed errors from
   -27% to +77% only. The DAC now gives I_sh = (2 + code) x 100 nA into a
   150 kohm R_sh, so dV stayed 0.15 V at code 8, and code 15 lifts the
   threshold by 1.55 to 1.71 times (code 8 and code 15 bisected at tt,
   ss_cold and ff_hot), which corrects -35% to -41% at the worst corner.
   Code 0 corrects more than +130%. A step is about 9% of the nominal
   threshold, so the nearest code leaves at most about 4.5%.

Scaled current cells change the replica current
   A first try kept 50 nA units with cells 1.7 times wider. The wider PMOS
   source cell fell in another model bin and delivered less than the sink,
   so the replica current dropped, VR fell by 70 mV and the thresholds rose
   by 37% at code 8. The DAC units are now pairs of the unchanged 50 nA
   cells.

Bias chain mismatch moves every stage
   Shifting one device of the bias chain by 10 mV moved the Q[0] threshold
   by 22 to 26% for the input pair, 13 to 14% for the master PMOS line and
   at least 22% for the sink line and the trim source line. dV follows the
   trim current through three mirrors, so their mismatch added about 7% to
   every stage's spread. The input pair and the master line now have four
   times the area, which brought the 12-sample spread to 5.6, 7.1, 7.6 and
   9.4% and left the wake-up bench at ss_cold with no wrong trial. The sink
   line and the trim source line were left at their size, because their
   cells are shared with the DAC copies.

Wake-up at ss, -20 C, 1.62 V with low resistors and capacitors
   At this crossing, visited once outside CI, the wakeup bench found 6 of 8
   pulses 1 us after release reading a code too low, and the function
   sequence read 0000 for 0.41 V after its power-down cycle. The wake timer
   is shortest there, and the trim source line was still 80 mV above its
   level 200 ns after release, because the wider DAC had added 40% to its
   gate area. Its sources then gave about a tenth of their current, the
   replica nodes and the gates were pulled to about 0.25 V against an armed
   0.62 V, and the wake interval ended with the gates far below VB. The
   start kick now lasts about 40 ns instead of 20 ns, and the wake replica
   diode has the core replica's new geometry (it had kept 1 x 2 um and sat
   26 mV below VR). The wakeup bench then read every pulse right at this
   crossing and at tt, ss_cold and ff_hot (schematic core).

Settling through R_sh alone is too slow
   Without a wake replica the gate settles through R_sh and the replica's
   1/gm (298 kohm and 450 fF, 134 ns) and needs about 780 ns to come within
   1.5 mV. A wake replica at twice the current and half the resistance,
   switched onto vb only during the wake interval, cut the approach to about
   45 ns.

Wake timer fed from a bias line
   A timer charged from the boosted core line tripped at 197 ns, because the
   line undershot by 127 mV at release. The timer is now a res_high_po and
   MIM RC behind a PMOS enable, independent of the bias lines.

Wake loads switched in their drains
   Switching the boost mirrors in their drains kicked the input line down
   25 mV at the end of the wake interval, with 70 to 100 ns of recovery. All
   wake loads now hang on switched and parked copies of the lines, so the
   main lines only see switch charge.

Line order and loading
   0.7 pF of boost mirrors on the input line stretched its settling to
   about 110 ns, and with the sink line after the source line the lag grew
   into a 6 mV error on vb at 500 ns. One master mirror on the input line,
   the sink line next and the source lines from it, brought the tail to
   about 70 ns.

NMOS switches on PMOS lines
   NMOS-only switches cannot pass a voltage near VDD, so the PMOS boosts
   stayed out while the lines slewed, and the power-down switch held the pin
   high at ss_cold. Transmission gates and a 20 ns pull-down on the PMOS
   lines at release fixed both.

Systematic offsets in the mirrors
   The unit current came out 3.1% high and the two DAC halves differed by
   1.7%, which moved the replica current by 3% across the codes. A 2% wider
   input cell and a 1.8% shorter source-line diode brought these to 1.7%,
   0.2% and 0.47%.

Narrow poly resistors
   At w=0.35 um the model's effective width is about 0.326 um, so a segment
   meant as 44 kohm measured 47.0 kohm. Segment lengths are sized from the
   simulated resistance.

Negative pulse across the end of the wake interval
   A -0.5 V pulse that started late in the wake interval set Q[0]. The wake
   replica held vb at low impedance to the end, so the bypass pulled the
   sense gate back to its reference during the pulse, and the return edge
   lifted the gate by k0 x 0.5 V just as the latches were released, because
   clri and byp were one signal. The wake timer now has two taps: the first
   takes the wake replica off vb about 90 ns before byp opens, and clri and
   RDY follow about 110 ns after byp (89 to 129 ns over corners). A separate
   RC holds clri for the same time after CLR falls. With the replica off
   earlier the gates no longer settled in time, so the start kick now also
   lifts the IBIAS input line and pulls vbp harder.

Trial pulses inside the clear hold
   With clri held about 110 ns past CLR, a pulse 50 ns after CLR fell met
   latches that were still held clear, and the settled thresholds in the
   wakeup bench read 0.227, 0.361, 0.645 and 0.940 V at tt. Every bench now
   starts its pulse 200 ns after CLR falls, which gave 0.207, 0.326, 0.516
   and 0.793 V.

Bias lines not settled at ff, -20 C and 1.62 V
   The function sequence after trim read 1111 one microsecond after a
   power-down cycle at the ff corner, -20 C and 1.62 V, a combination that
   the wakeup bench does not visit. vbp stayed about 150 mV above its final
   value through the wake interval, so dV was near zero when the latches
   were released. With the stronger start kick of the wake fix above and the
   later trial pulses, the same sequence reads every code right at ff,
   -20 C, 1.62 V and at the two other combinations that had failed. Which
   of the two changes cured it was not separated.

Planted fault that no longer bites
   The first cut's planted fault exchanged the mirror ratios of stages 2
   and 3 (one and six units). With one Cf unit and two mirror units on
   stage 3 and two Cf units and one mirror unit on stage 2, the exchange
   changes each stage's steal by a factor of two only, and the function
   sequence at tt read every code right with it. The planted fault now
   exchanges the MIM divider counts of the same two stages, in the
   schematic and in the layout table, and gave 6 wrong codes in the same
   run.

Benches
-------

A recovered operating point taken for a failed run
   The trim bench exited at ss_cold, 85 C, 1.62 V, because ngspice printed
   that dynamic gmin stepping failed for one trial, although true gmin
   stepping then converged. The benches now fail a run only when source
   stepping fails too or the operating point falls back to a transient one,
   and the trim bench at that point then read every code right.

Supply currents from the trapezoidal method
   In the bias block's own harness the current of a voltage source read
   wrong at constant node voltages with the default integration (a 1.0006 uA
   device current read as 0.81 uA, and VDD current crept from 6.7 to 19 uA),
   and Gear's method cured it. The supply bench was run both ways at tt and
   gave the same figures to 0.01% (13.35 uA armed, 11.1 nA in power-down),
   so it keeps the default.

Share against a moving reference
   VB_1 moves by about 45% of the gate's excursion, because it sits behind
   R_sh. Shares taken against the instantaneous VB_1 read 1.04 for a -0.5 V
   pulse that set nothing. Shares are now taken against VB_1 at rest before
   the event, so 1.0 means the gate reached VR_1.

Re-parsing the circuit for each trial
   alterparam with reset re-expanded the bias block for every trial, about
   19 CPU-s a trial. The command benches load the circuit once and alter the
   sources between trials, 1.5 to 2.2 s a trial.

A time step across the end of the wake interval
   The function sequence at ss_cold, -20 C and 1.98 V read 1111 after a
   power-down cycle with no pulse. The wake timer releases the latches on an
   internal edge that has no source breakpoint near it, and with a 20 ns
   maximum step ngspice crossed that edge in one step and settled the
   latches in the set state. With a 2 ns or 5 ns maximum step the latches
   stay clear. Runs that contain a power-down cycle now use a 5 ns maximum
   step.

Operating points by gmin stepping
   Every trial's operating point fell back to dynamic gmin stepping, about
   1.5 s of a 3.3 s trial in a batch run at tt, because Newton's method needs
   about 150 iterations on the whole macro and the default limit is 100.
   The benches now set itl1=500. The operating point is the same to 1e-10 V
   and takes 0.34 s, but ops at ff, -20 C and 1.62 V still fall back. The
   rejection bench at tt took 184 CPU-s against 189 CPU-s before (the older
   figure from a loaded machine), so its long trials are dominated by the
   transient itself.

Operating points seeded from a first solve
   Loading each trial deck again with .nodeset cards taken from a first
   operating point cut a trial at tt from about 1.2 to 0.8 CPU-s on the
   extracted core. In one of 30 mismatch samples at tt it also left stages 3
   and 4 reading set after every pulse, down to 0.01 V, while the same
   sample loaded once read 0.50 and 0.81 V. The cause was not found, so the
   cards were taken out and every trial solves its operating point from
   scratch.

Bias lines seeded from the first trial
   The seeding was tried again for the bias lines alone, never for latch,
   filter or gate nodes. With a set that also held the wake and boost lines
   the 31 runs of the thresholds bench at tt gave the same thresholds as
   unseeded ones in every sample, as did the monotonic bench at ss_cold, the
   trim bench at ss_cold, -20 C, 1.98 V and the rejection bench at ff_hot,
   and CPU time fell by 25 to 53% (CI took 116 CPU-minutes). With the set cut
   to the main lines (IBIAS, the bench reference, vbp, vb1 to vb4, vr1 to vr4,
   vbi, vbm, vbn and vbpd), CI read 13 bubbles at tt sample 10, with stage 3
   trimmed to -23%, and a reversal at ff_hot, which unseeded runs never
   showed. Nodesets can steer the operating point of this circuit into
   wrong states that the bias lines do not reveal, so every trial solves its
   operating point unseeded.

Operating points that are no solution
   With the filter restore in, trimmed_mismatch failed in CI at tt sample 4
   (-23.4%): the trim search read 0000 for 0.8 V with stage 4 at code 4 and
   picked code 3. That sample's operating point was no solution even
   unseeded. With a limit of 500 Newton iterations ngspice went on to gmin
   stepping, reported it completed and printed no error, yet left the bench
   reference's gate at VDD and IBIAS at 1.27 V, and every trial spent its
   first 100 ns settling the bias again. Seeding from that state made it
   worse. 3,000 iterations solved the sample directly (trim codes 8, 9, 6
   and 7, seeded and unseeded alike), but as the default they took runs of
   samples that need gmin stepping anyway from about 300 to 950 CPU-s. Every
   trial now checks that no main bias line moves by more than 10 mV in its
   first 10 ns, while no source moves. A session whose trial fails the check
   gets 3,000 iterations from then on, and a trial that still fails stops
   the bench with an error. Without the extra legs the check also fails at
   ss with 27 C and 1.8 V, the trim search's conditions, in every run at
   ss_cold, so those runs take the longer Newton. Earlier runs there started
   their trials from such a state unnoticed, relying on the bias to settle
   again before each pulse. The plain decks (function, wakeup, supply and the
   core's own bench) keep 500 iterations and have no such check.

A retry for the trial that failed, not the session
   The failure at ss_cold comes from one code set, 6, 7, 7, 7 at 27 C and
   1.8 V: Newton gives up, dynamic gmin stepping fails, and ngspice's true
   gmin stepping ends with the bench reference's gate at VDD and IBIAS at
   1.28 V. It does so in a fresh batch run too, with the same settings. A
   limit of 3,000 iterations helped only by reaching gmin stepping from
   another point, and as the session's setting it made every later trial's
   operating point about 3 s longer. Spice3 gmin stepping in 20 steps
   (gminsteps=20) solves the same point in about 1,000 iterations. Now only
   the trial that fails the check runs again, with gminsteps=20, and the
   next trial goes back to the defaults. The trim bench at the four ss_cold
   points took 235 to 256 CPU-s against 297 to 325 CPU-s in the last CI run,
   with the same codes and figures (signoff sim, extracted core, on a
   machine running 15 benches at once).

Straight to gmin stepping
   Where Newton gives up after 500 iterations, noopiter would save them: it
   found the same operating points in 180 to 800 iterations against 360 to
   1,300 (batch runs of eight corner, sample and code cases). In the
   thresholds bench at tt, however, sample 6 then read stages 2 to 4 set
   at the lowest amplitude of every trial. The latches had set as CLR fell,
   before any pulse, in a run where node b of stage 2 rose to 0.2 V while CLR
   was still at 1.5 V and held it low, which no circuit does; with bypass=0
   the same operating point gave clear latches. The Newton and noopiter
   operating points agree to 0.1 mV on every node, yet with default
   tolerances VR_2 dips to 0.639 V from one and to 0.607 V from the other as
   CLR falls. That sensitivity of the clear release was not explained.
   noopiter is not used, and every trial now checks that all latches still
   read clear 2 ns before its excursion; a trial that fails runs again with
   the default tolerances (bypass=0, trtol=7), and a set that remains is
   logged and kept as the circuit's answer.

Brackets that grow only when needed
   The bisections ran over wide brackets (+-25% of the target in 4 steps for
   trimmed thresholds, +-50% in 5 steps otherwise) so that a threshold far
   off would still be found. They now start over half that width with one
   step fewer, the same 3.1% resolution, and when every trial falls on one
   side they try that end and go on over the next bracket of the same width,
   once. A threshold inside the narrow bracket gets the same trials and the
   same value as before; one next to or past an end costs one or 1 + steps
   trials more. The trim and monotonic benches at ss_cold gave the same
   figures as the last CI run with 4 fewer trials at the corner.

Function sequence at the small step throughout
   The function sequence ran at a 5 ns maximum step over its whole 14 us,
   because the wake interval ends on an internal edge. The trial source
   vstep now carries breakpoints every 5 ns from each PD release to the end
   of the wake window, and the rest of the run takes the normal 20 ns step.
   Whether marks set by altering the source act as breakpoints is not
   shown: the overlap bench, moved onto the same source, missed its pulse
   placement at ss_cold and ff_hot and was left on its own loaded source.
   The sequence read every code right at tt, -20 C, 1.62 V after trim, and
   the trim bench there took 158 CPU-s on its own, against 211 CPU-s in
   a CI run that shared the machine with other jobs.

Step marks refused by ngspice
   In one CI run the trim bench at tt, 85 C, 1.98 V stopped with 'missing }'
   from ngspice on the alter of vstep that carried the function sequence's
   step marks, about 4 kB of breakpoints, while the eleven other runs sent
   the same command without error. The function sequence now takes its marks
   from a source loaded with the trim bench's corner deck, as the overlap
   bench does. The cause in ngspice was not found. In an earlier run
   libngspice also left empty files with garbled names in the project root.
   With marks 1 ns apart from 200 to 1,000 ns after the PD release the
   sequence took 76 to 78 CPU-s at tt, -20 C, 1.62 V and at ss_cold, -20 C,
   1.98 V. The sequence needs right codes, not the edge to 1 ns, so its
   loaded marks now lie 5 ns apart from the release to 1,005 ns, as the
   altered ones did, and it takes 52 to 57 CPU-s there. Both read every
   code right at both points.

Decks at the small step through power-down
   The function and wake-up decks ran at a 5 ns maximum step throughout, so
   that the end of the wake interval could not be stepped across, and took
   about 110 and 150 CPU-s a run in CI. Each wake-up trial spent 2 us in
   power-down, where nothing moves, at that step. Both decks now carry a
   source with breakpoints 5 ns apart over the wake interval after each PD
   release, as the trim bench's function sequence does, and take 20 ns
   steps elsewhere.

Long commands that ngspice cuts
   ngspice does not take a command longer than about 1 kB whole and says
   nothing: an alter of a PWL source of 1,196 characters left the source
   as it was, and pieces of such commands reached the shell ("sh: 1: @: not
   found"), which explains the empty files with garbled names seen earlier.
   The overlap bench's altered marks of about 5 kB had never reached the
   simulator. The session now refuses any command over 1,000 characters,
   and the overlap bench takes all its marks (1 ns over each wake window,
   5 ns from each PD release and over each clear hold) from one source
   loaded with its deck. It placed its pulses in one try at every corner
   and met negative_overlap (signoff sim, extracted core). The longest
   alters left are the function sequence's VMON source (944 characters)
   and the model bench's marks (965).

Two latches flipped in one time step
   With the stronger latch, the monotonic bench at ff_hot read 1111 for
   0.484 V, 0.33 V below stage 4's threshold: in the time step in which
   stage 3 regenerated, node A of stage 4 fell with it, although its gate
   stayed 43 mV below VR. Trials ran with device bypass and trtol 15. The
   same bisection with the defaults gave stage 3's threshold 3% higher and
   no such flip. trtol 10 with reltol 5e-4 gave the defaults' thresholds at
   the cost of the faster options, so trials now run with those. The
   function sequence and the other runs that rely on the timers keep the
   defaults.

Codes read sooner after a pulse
   With the faster latch, thresholds bisected in ten steps read the same at
   every corner whether the code was read 40, 60, 80 or 150 ns after the
   pulse ended, so pulse trials read it 60 ns after. The function sequence
   keeps 150 ns between a pulse and its read, and with it the spacing of its
   pulses: at 60 ns the falling-amplitude part read 1111 for 0.65 V after
   0.95 V at tt, -20 C, 1.98 V after trim, because stage 4's filter node had
   90 ns less to recover from the large pulse.

A retry that fails too
   At ss with 27 C and 1.8 V and codes 7, 8, 8, 8, after a run of trials,
   the operating point was no solution, and the retry with gminsteps=20
   ended with source stepping failed. Each failed trial now runs again with
   gminsteps=20 and then with 3,000 Newton iterations, which solved it.
   ngspice starts an operating point from its last solution, so the case
   did not appear when the same trial ran first in a session.

Newton's iteration limit
   The operating point of a mismatch sample took 847 iterations and 1.8 s:
   Newton gave up after 500 and dynamic gmin stepping finished in about 350.
   Nominal tt converges in about 120, and ss_cold and ff_hot fall back to
   gmin stepping as the samples do. With itl1=150 the monotonic bench took
   134, 131 and 121 CPU-s for tt samples 1 to 3 against 232, 104 and 139 CPU-s,
   with the same codes and transitions.

Model and control logic
-----------------------

The model's own row at the corner's supply and temperature
   The plan held the model's own Q[0] threshold at code 8 within 20% of
   0.20 V at every corner. The circuit's own untrimmed Q[0] threshold is
   +20.3% at ss_cold (0.2406 V at -20 C, 1.62 V), and the model, 3.2% above
   it, read +24.2%, so the row could not hold there and no fault could be
   caught by it. The row is now taken where trim is set, at 27 C and
   1.8 V on each corner's process, with the model's parameters measured
   there: +9.6, +17.3 and +0.2% at tt, ss and ff (model bench, extracted
   core). The bench still prints the model's figure at the corner's own
   supply and temperature (model_corner_thr1_err_pct).

A model fault that the bench cannot measure
   A stage 1 keeper four times too strong raised the transistors' Q[0]
   threshold past +75%, beyond the bisection's reach, and Q[1] set before
   Q[0]. Cutting stage 1's R_sh chain in the layout changed the extracted
   netlist's names, so no inner node could be probed. The planted fault
   draws stage 1's R_sh bars at half length, as if one of the two segments
   were left out, which halves dV_1. The model's own figure then reads
   -35.4, -29.6 and -39.9% at tt, ss and ff (27 C and 1.8 V).

Keeper and sense current fitted apart
   Fitting the latch's keeper current and the sense NMOS's current law
   separately gave a negative keeper current at ss_cold. The fit now takes
   the sense current equal to the keeper current at G = VR, as the replica
   is sized for, and holds the sense NMOS's slope factor at 1.5 (1.3 to 1.8
   moved the model's threshold by 1%).

Time reversal in the co-simulation
   With a 1 ps precision in the controller's timescale, the run with a
   one-clock CLR made ngspice's Icarus co-simulation print "time reversal"
   at a CLR edge. With a 1 ns precision it never appeared.

Asynchronous reset under d_cosim
   d_cosim starts every input at 0 with no edge, so an asynchronous reset
   held low from the start did not act until the first clock. The bench's
   reset starts high and falls at 1 ns.

Pins at the die edge
   An 84 um die sized by core utilisation left four met3 spacing
   violations between VDD and two output pins at the die edge, which the
   router never cleared. The flow uses a 100 um die with a 10 um core
   margin.

Bursts stepped over
   Over a 15 ms EFT burst, ngspice stepped across edges of a periodic
   PULSE source: at a 1 us maximum step 7 of 75 pulses at 5 kHz had no
   time point, and corners were still missed at 100 ns. Each burst is now
   written into its own deck as a PWL source, and every pulse corner is
   checked. The session sends its stop time with six significant digits,
   which at 15 ms rounds by up to 50 ns, so a burst runs 1 us past its last
   read.

The model measured on every stage
   The model took measured parameters for stage 1 only, so its Q[1] to Q[3]
   thresholds at 50 ns read 8 to 15% above the transistors'. The model bench
   now bisects and fits every stage at the corner (two fit trials a stage and
   one negative trial for all four), with the filter diode's slope, the
   clamp level and the latch's switching level per stage, and its Q[1] to
   Q[3] thresholds came within 5% of the transistors' at every corner. The
   model still regenerates as soon as node A passes its switching level and
   leaves out the time that node B takes to rise, so it understates the
   extra amplitude of a 25 ns pulse (1.05 to 1.06 times the 50 ns threshold
   where the transistors need 1.08 to 1.14); its Q[0] threshold at 25 ns
   stays within 5% of the transistors'.

A model bench that its fault reruns whole
   The planted fault on stage 1's R_sh reruns its row's bench at every
   corner. With every stage measured, that bench took about 100 CPU-s a
   corner, so the model's own Q[0] threshold at 27 C and 1.8 V, the row the
   fault must fail, moved to a bench of its own.
