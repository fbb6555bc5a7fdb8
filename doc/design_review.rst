Design review
=============

The plan was reviewed twice before design work, by reading and hand
calculation. The first review found R1 to R8, the second S1 and S2. Each row
gives the failing case, its severity, the fix taken into the design and the
run that covers it today. A row whose run does not exist yet says so.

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
       interval close the bypass switches, which restore every gate.
     - falling-amplitude sequence in the function bench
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
     - comes with the drawn core, which is not drawn yet (listed as pending)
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
     - IBIAS must be settled before PD falls. The control logic will hold PD
       until its reference-ready input is asserted.
     - not built yet: the control logic (listed as pending)
