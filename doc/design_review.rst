Design review
=============

The plan was reviewed twice before design work, by reading and hand
calculation. The first review found R1 to R8, the second S1 and S2. Once the
first cut met its rows on the schematic, the plan for the remaining work was
reviewed again against the built netlists and found T1 to T6. The corner
crossings that the locked corners do not visit were then run once, X1 to X6
below. The plan for the second release (faster latch, negative bank, whole
macro drawn) was reviewed against the first release and found U1 to U9. Each
row gives the failing case, its severity, the fix taken into the design and
the run that covers it today. A row whose run does not exist yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An unbiased filter diode conducts only once its node has risen about
       0.5 V, so the mirror steals nothing from a 0.2 V edge and all four
       stages set together near 0.20 V.
     - serious
     - The filter diode carries a standing 50 nA and its mirror output is
       returned to the gate by matched PMOS units. No steal exceeds half of
       the coupled current, and the rest of the ladder comes from a MIM
       divider on the sense gate.
     - thresholds bench at tt (four distinct thresholds, each within 20% at
       code 8) and function_tt
   * - R2
     - A large pulse leaves the filter node below its rest and the sense gate
       below its reference, so the next, smaller pulse meets a different
       threshold.
     - serious
     - The filter bias restores the filter node, and CLR and the wake
       interval close the bypass switches, which restore every gate. Stage 4
       is still 5.6% low after a 0.95 V pulse at ss_cold with 1.98 V. That
       missed function_trimmed there while the trim search at ss_cold ran
       from operating points that were no solution, and the row is met since
       they are checked. Extra legs that recharge the filter node while the
       bypass is closed were tried and taken out (design notes).
     - falling-amplitude sequence in the function bench (function_tt) and in
       the trim bench at every corner, supply and temperature
       (function_trimmed)
   * - R3
     - An IBIAS pin clamped to VSS in power-down sinks the live reference's
       whole 1 uA, and the restart charges the bias lines at only 1 uA.
     - serious
     - A series switch opens the input in power-down and a small PMOS holds
       the pin at VDD, so the pin discharges through the input diode well
       above 1 uA on release.
     - supply bench with the reference left on in power-down (pd_current),
       wakeup bench with 1 pF on IBIAS
   * - R4
     - A trim load over an armed macro moves VB at once while the gate
       follows through R_G, so thresholds are wrong while RDY reads armed.
     - serious
     - A trim change is made only under CLR, and 300 ns of CLR re-arms the
       gates through the bypass switches.
     - trim change under CLR in the function bench
   * - R5
     - Mirror devices sized for a 1% match make the sense gate so large that
       it cannot be charged within the wake interval at the current budget.
     - serious
     - The steal limit of R1 lets a 4% mirror serve, so the gate capacitance
       stays near 0.5 pF, and the wake interval starts at PD release and
       includes the bias lines' own rise.
     - wakeup_armed and armed_current
   * - R6
     - The gate's time constant left out the resistance behind VB (R_sh and
       the replica), which raises tau_G by about a quarter and with it the
       share of a slow ramp.
     - margin
     - tau_G is defined over the whole path and held between 220 and 300 ns.
       Shares are taken against dV_1.
     - ramp_share and tau_g_ns printed by the rejection bench
   * - R7
     - The bench time was under-counted, and a pass-fail trim search leaves up
       to a whole step of error against a 3% budget.
     - margin
     - Transitions are bisected with a coarse grid beside them, each bench
       keeps its trials in one ngspice session, and the trim search picks the
       nearest code.
     - trial time and CI wall time in the README
   * - R8
     - The locked configuration has no DRC or LVS check, so a layout fault
       listed there cannot fail.
     - plan error
     - The drawn core gets its own configuration of kind analog, and the
       layout fault is listed there.
     - the layout fault (one Cf unit of stage 2 strapped to stage 3), which
       fails lvs in the configuration of the drawn core
   * - S1
     - A -0.5 V pulse that starts shortly before CLR or the wake interval
       ends is partly undone by the bypass, and its return edge then lifts
       the gate above its reference after the latch is released.
     - serious
     - The wake replica leaves vb about 90 ns before the bypass opens, and
       the latches stay clear about 110 ns after the bypass opens, at the end
       of CLR and of the wake interval, so a return edge has decayed before
       the latches are released.
     - overlap bench (negative_overlap, a row of the project's own, at every
       corner)
   * - S2
     - A reference that was stopped in power-down and restarts slowly leaves
       only nanoamperes in IBIAS when the wake interval ends, so dV shrinks
       below the sense pair's offset and bits can set while RDY is high.
     - serious
     - IBIAS must be settled before PD falls. sentad_ctrl holds PD high
       until its reference-ready input is asserted.
     - ctrl_bench (PD held until reference ready, in the controller's bench
       around the model)
   * - T1
     - The first cut's CI took about 300 CPU-minutes, which on a 2-core
       machine passes CI's 120-minute limit before extraction and the later
       model and flow are added.
     - serious
     - Trial time was cut first, then trial counts were sized to each row's
       resolution, and the trim search uses the trim's linearity. CI is
       budgeted at 150 CPU-minutes in all.
     - the CPU time that CI prints beside its wall time (163 and 209
       CPU-minutes, 26 and 34 minutes on 8 cores in the last two CI runs of
       the same design, over the budget and open), and the table of
       CPU-minutes by bench in the README
   * - T2
     - The trim corrected untrimmed errors from -27% to +77% only, while the
       filter mirrors of stages 3 and 4 spread their thresholds by 23% and
       26% sigma, partly through the mirror's standing output against its
       return leg.
     - serious
     - The filter mirrors were sized for area with at most two output units,
       the input pair and master line of the bias chain were enlarged, and
       the trim DAC now gives (2 + code) x 100 nA, which corrects at least
       -35% at every corner.
     - monotonic bench under mismatch (each of 10 samples trimmed within 20%,
       a row of the project's own), thr1_sigma to thr4_sigma (stretch), the
       trim bench at every corner
   * - T3
     - The model takes its parameters from the netlist under test, so a
       circuit fault moves the model with it and model_agreement stays met.
     - serious
     - A row of the project's own holds the model's own Q[0] threshold at
       code 8 within 20% of 0.20 V on every corner's process. It is taken at
       27 C and 1.8 V, where trim is set, because the circuit's own
       untrimmed threshold is +20.3% at ss_cold's supply and temperature
       (design notes). The planted fault draws stage 1's R_sh at half
       length and moves the figure to -30 to -40%.
     - model_own_thr1 at every corner and its [[fault]]; model_agreement
   * - T4
     - The controller reported ready before the macro was armed, both after
       a trim load and after a firmware clear.
     - serious
     - RDY is the inverse of the latch clear, so it is low whenever the
       latches are held clear. sentad_ctrl re-reads the code and reports
       ready only from the synchronised RDY, and a trim load keeps CLR for
       25 clocks after the code changes.
     - function_tt and function_trimmed (RDY read low inside CLR, inside the
       clear hold, in power-down and in the wake interval, and high at every
       code read), ctrl_bench, and the one-clock CLR [[fault]]
   * - T5
     - The extracted core is flat, so probes of inner nodes in the command
       benches named nodes that do not exist there.
     - serious
     - The command benches read the netlist that signoff gives them and name
       each inner node in the form it has there.
     - every row of the macro's configuration, which runs on the extracted
       core
   * - T6
     - The overlap deck placed its negative pulses by the typical corner's
       wake timing, so away from tt it did not try the case that it names.
     - margin
     - The overlap bench finds each corner's own release edges in a first
       transient and places the pulses against them in a second.
     - negative_overlap at every corner
   * - U1
     - With a second bank, the pulse-trial benches would roughly double, and
       with both cores in every trial the MOS count rises from about 500 to
       about 900, which would take CI past its 120 minutes on 2 cores.
     - serious
     - Each bank's searches run on the bias block and that bank's core alone,
       the other bank is tested in dedicated trials, and the latch's shorter
       trials (codes read 60 ns after a pulse) bring the first bank's CI down
       first.
     - not covered yet: the negative bank is not built. The CPU time of the
       first bank's CI is printed by .ci/run.
   * - U2
     - The planned negative-bank fault (a return sink at two units) moves
       QN[0] by about 15%, which trim absorbs, so no row would fail.
     - serious
     - Rows hold the QN thresholds at code 8 at tt, and the planted fault
       draws negative stage 1's R_sh at half length.
     - not covered yet: the negative bank is not built.
   * - U3
     - The negative gates settle through about 460 kohm, so a TRIMN change
       under 500 ns of CLR leaves 12 to 17 mV while RDY is high.
     - margin
     - The wake replica drives VB of both banks while CLR is asserted.
     - not covered yet: the negative bank is not built.
   * - U4
     - A -1.0 V pulse needed to show QN = 1111 sets Q[0] on its return edge.
     - margin
     - Each bank's immunity is bounded at 0.5 V of the other polarity, and
       the cross limits are measured and printed.
     - not covered yet: the negative bank is not built.
   * - U5
     - The trim reach at code 15 (about -38%) barely covers stages 2 and 4 at
       ff_hot with three sigma of mismatch.
     - margin
     - Every bank's spread plus three sigma must lie inside what the trim
       corrects; the drawn bias gains margin.
     - the trim reach table that .ci/run prints for the first bank (U8); the
       negative bank is not built.
   * - U6
     - A 25 ns pulse needed 1.14 (Q[0]) and 1.13 (Q[3]) times the 50 ns
       threshold at tt, and the model took measured parameters for stage 1
       only.
     - serious
     - The latch inverter was made stronger and sized for its mismatch, the
       wiring on the latch nodes was cut, and the model bench measures every
       stage.
     - width_thr1 and width_thr4 (width bench, every corner), model_thr2 to
       model_thr4 and model_width_thr1 (model bench, every corner). The width
       rows are met at tt and ff_hot and missed at ss_cold (open items).
   * - U7
     - A width row at 15% would pass the first release's latch at two
       corners of three.
     - serious
     - The width rows hold 10%.
     - width_thr1 and width_thr4
   * - U8
     - A smaller V_dyn lowers every threshold at code 8, and the trim would
       then fall short at ff_hot.
     - serious
     - V_dyn fell little once the inverter was sized for its mismatch, so the
       thresholds at code 8 stayed centred and R_sh stays 132 kohm (design
       notes). The trim reach is printed at ff_hot against each stage's
       untrimmed error less three sigma of its measured mismatch.
     - rejection bench (thrN_reach_pct at every corner) and the reach table
       that .ci/run prints from the CI run
   * - U9
     - Regeneration that starts at the clamp level draws crowbar current and,
       with the inverter's offset, leaves latches set at release.
     - serious
     - The latch inverter's NMOS is 0.6 x 0.3 um (17 mV sigma in the kit,
       against 55 mV for 0.42 x 0.15 um), and its PMOS 0.42 x 0.75 um, so
       regeneration starts at least 0.25 V below the clamp at ff_hot at the
       three-sigma point of the four latch devices. The keeper stays ten
       ungated vbp units.
     - latch bench: latch_feedback, latch_onset and latch_trip at every
       corner

Corner crossings
----------------

The shortest bench of each block ran once outside CI at each crossing, with
`make crossed` (the drawn core alone on its own bench, the macro on the
function, trim, wakeup and overlap benches, the core extracted). The first
run, before the start kick was changed, ran the function, trim and wakeup
benches only, because the overlap bench and the drawn core's configuration
did not start in it. The second run, after the start kick was changed, ran
every bench, and every case read right in it. The configuration of the macro
was run a third time on the present design, with RDY taken from the latch
clear and the function sequences reading RDY beside the code, the trials
checked for false operating points and early sets, and the decks stepped
finely over the wake interval only: every row was met at every crossing
(signoff run of signoff/crossed/sentad_crossed.toml, SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Crossing
     - First run
     - Present design
   * - X1
     - ss, -20 C, 1.62 V, resistors and capacitors low (shortest wake
       timer against the slowest bias)
     - failed: wakeup_armed 6 of 8 pulses read a code too low, and the
       function sequences at code 8 and after trim each read 0000 for
       0.41 V after their power-down cycle
     - mended by a 40 ns start kick and a wake replica diode of the core
       replica's geometry (design notes); every row met, and kept in CI as
       the configuration sentad_wake_crossing (wakeup_code, wakeup_armed)
   * - X2
     - ff, 85 C, 1.98 V, resistors and capacitors high (longest tau_G
       against the fastest latch)
     - function, trim and wakeup rows met
     - every row met
   * - X3
     - ff, -20 C, 1.62 V
     - function, trim and wakeup rows met
     - every row met
   * - X4
     - ss, 85 C, 1.98 V
     - function, trim and wakeup rows met
     - every row met
   * - X5
     - tt, VMON resting at 1.62 V with VDD at 1.98 V
     - function, trim and wakeup rows met
     - every row met
   * - X6
     - tt, VMON resting at 1.98 V with VDD at 1.62 V
     - function, trim and wakeup rows met
     - every row met
