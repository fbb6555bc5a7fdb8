Sentad overshoot detector
=========================

Sentad is a SKY130 hard macro that turns a fast positive overshoot on a
1.8 V rail into a latched 4-bit thermometer code. The monitored rail enters
on VMON and reaches only the bottom plates of MIM capacitors, while every
transistor runs from a quiet VDD. Firmware reads the code after an ESD or
burst event, picks a recovery procedure and clears it. A negative pulse on
VMON of up to 0.5 V and 50 ns (5 ns edges) leaves the code unchanged. The
return edge of a longer negative pulse acts as a positive step and can set
the lower stages.

Each of four detector stages couples VMON onto the gate of a sense NMOS
through a MIM capacitor and sets a current-limited latch when the gate rises
above the voltage at which the sense NMOS outweighs its keeper. The gate
rests a trimmed drop dV = I_sh R_sh below that voltage, so a threshold
follows a resistor and a current rather than a MOS threshold voltage. Ahead
of each stage a small MIM capacitor into a biased diode-connected mirror
steals a share of the coupled charge on fast edges, and the mirror ratio and
a MIM divider on the gate set the stage's threshold. The stages detect
0.20, 0.32, 0.50 and 0.80 V.

The latch node rests at a PMOS clamp near 1.1 V and regenerates once the
sense current has pulled it about 0.3 to 0.5 V lower, where the latch
inverter switches. That point stays at least 0.25 V below the clamp with
three sigma of mismatch, so no latch rests set, and the latch decides
within about 40 ns of a pulse's end. A threshold therefore depends little
on the pulse width: a pulse 25 ns wide needs 3 to 9% more amplitude than a
50 ns one at tt and ff_hot, and up to 12.4% at ss_cold.

The synchronous controller sentad_ctrl sits beside the macro in the SoC
clock domain. It sequences power-down, turns a firmware clear request into a
CLR pulse, loads the trim codes and reports the code and a sticky event.

Figures in this datasheet come from the CI run of the sign-off command on a
clean clone (signoff run of the macro's configuration), unless a row says
otherwise. The core is simulated from its extracted layout (Magic,
capacitance only) and the bias block from its schematic with junction
areas and estimated wire loads. Rows marked model come from the Verilog-A
model with the parameters that the model bench measures on the extracted
core. The defaults in models/sentad.va are not the measured set of any
corner, and the model's figures hold with the parameters that the model
bench measures at the corner in use.

Block diagram
-------------

::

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

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - VMON
     - input
     - monitored rail, 1.62 to 1.98 V, reaches MIM bottom plates (met3) only
   * - VDD, VSS
     - supply
     - quiet supply, 1.62 to 1.98 V
   * - IBIAS
     - input
     - 1 uA sunk from the SoC reference, pin near 0.6 V, held at VDD in
       power-down
   * - PD
     - input
     - power-down, active high
   * - CLR
     - input
     - clear, active high, level sensitive
   * - TRIM1[3:0] to TRIM4[3:0]
     - input
     - per-stage threshold trim, code 8 nominal, changed only while CLR is
       asserted
   * - Q[3:0]
     - output
     - thermometer code, Q[0] is the 0.20 V stage, 1 means detected
   * - RDY
     - output
     - high while armed: low in power-down, through the wake interval and
       while the latches are held clear

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDD and VMON at rest
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - IBIAS
     -
     - 1.0
     -
     - uA
   * - Q and RDY load
     -
     - 50
     -
     - fF

The corners of the sign-off are tt at 27 C and 1.8 V, ss_cold (slow
transistors, high resistors and capacitors, -20 C, 1.62 V) and ff_hot (fast
transistors, low resistors and capacitors, 85 C, 1.98 V). The trim bench
also visits each process at -20 and 85 C and at 1.62 and 1.98 V. VMON is
driven through 50 ohm with 5 ns edges, and a threshold is the smallest
positive excursion of 50 ns width that sets its bit.

Electrical characteristics
--------------------------

Thresholds are given at code 8 before trim, over the three corners at each
corner's own supply and temperature, and after trim over each process at
-20 and 85 C and 1.62 and 1.98 V. The typical column is tt at 27 C and
1.8 V. Sources: R is the rejection bench, T the trim bench, M the monotonic
bench, S the supply deck, H the thresholds bench, W the wake-up deck, D the
model bench, P the width bench and L the latch bench, all in the CI run, on
the extracted core with the bias block as schematic (D compares the model
with them).

.. list-table::
   :header-rows: 1
   :widths: 46 11 11 11 9 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Q[0] threshold, code 8
     - 0.191
     - 0.209
     - 0.228
     - V
     - R
   * - Q[1] threshold, code 8
     - 0.295
     - 0.325
     - 0.355
     - V
     - R
   * - Q[2] threshold, code 8
     - 0.445
     - 0.492
     - 0.539
     - V
     - R
   * - Q[3] threshold, code 8
     - 0.688
     - 0.763
     - 0.838
     - V
     - R
   * - Q[0] threshold error after trim
     - -4.7
     - +4.7
     - +7.8
     - %
     - T, M
   * - Q[1] threshold error after trim
     - -4.7
     - +1.6
     - +1.6
     - %
     - T, M
   * - Q[2] threshold error after trim
     - -4.7
     - -1.6
     - +1.6
     - %
     - T, M
   * - Q[3] threshold error after trim
     - -4.7
     - -4.7
     - +4.7
     - %
     - T, M
   * - Largest trimmed error under mismatch, 10 samples at tt
     - -14.1
     -
     - +4.7
     - %
     - M
   * - Threshold sigma over mean before trim, Q[0] to Q[3], 30 samples at tt
     -
     - 7.0, 9.7, 6.5, 7.5
     -
     - %
     - H
   * - Bubbles and reversals up to 1 V, after trim
     -
     - 0
     - 0
     - codes
     - M
   * - Code changes from negative pulses of 0.1 to 0.5 V, 50 ns wide with
       5 ns edges
     -
     - 0
     - 0
     - codes
     - M
   * - Code changes from a VMON ramp of 0.36 V in 1 us and 100 mV steps
     -
     - 0
     - 0
     - codes
     - R
   * - Peak gate share of dV_1 for the ramp
     - 0.57
     - 0.63
     - 0.78
     -
     - R
   * - Peak gate share of dV_1 for a 100 mV step
     - 0.63
     - 0.63
     - 0.67
     -
     - R
   * - tau_G of stage 1
     - 234
     - 281
     - 345
     - ns
     - R
   * - Armed current, VDD and IBIAS
     -
     - 13.23
     - 20
     - uA
     - S
   * - Power-down current, reference left on
     -
     - 13.4
     - 200
     - nA
     - S
   * - Bits set in the first 1 us after PD release
     -
     - 0
     - 0
     - bits
     - W
   * - Model Q[0] threshold against the transistors
     - -3.6
     - -1.5
     - +1.3
     - %
     - D
   * - Model Q[1] to Q[3] thresholds against the transistors
     - -4.4
     - -2.1 to -1.2
     - +2.0
     - %
     - D
   * - Q[0] threshold of a 25 ns pulse over that of a 50 ns pulse, code 8
     - +5.5
     - +8.7
     - +12.4
     - %
     - P
   * - Q[3] threshold of a 25 ns pulse over that of a 50 ns pulse, code 8
     - +3.0
     - +6.8
     - +11.8
     - %
     - P
   * - Model Q[0] threshold at 25 ns against the transistors
     - -6.2
     - -4.1
     - -3.0
     - %
     - D
   * - Start of regeneration below the latch clamp, three-sigma point of the latch devices
     - 0.270
     - 0.392
     - 0.549
     - V
     - L
   * - Sense current over the keeper current at the trip of a slow gate ramp
     - +0.37
     - +0.37
     - +0.43
     - %
     - L
   * - Lowest untrimmed error that code 15 corrects, Q[0] to Q[3], ff_hot
     -
     - -38.5, -38.5, -38.5, -40.3
     -
     - %
     - R

The maximum of the two current rows and of the counts is the
specification's limit.

Timing
------

The macro needs no clock. While CLR or the wake interval is active every
latch is held at 0, Q reads 0000, RDY is low and the bypass switches hold
each sense gate at its reference, so a clear also wipes the charge that a
pulse leaves on the gates.

.. list-table::
   :header-rows: 1
   :widths: 55 15 15 15

   * - Parameter
     - Value
     - Unit
     - Source
   * - Wake interval, PD release to the bypass opening
     - 472 (ff_hot), 576 (tt), 705 (ss_cold)
     - ns
     - overlap bench, CI run
   * - Bypass opening after CLR falls
     - 0.9 to 1.1
     - ns
     - overlap bench, CI run
   * - Latches held clear after the bypass opens, RDY low
     - about 110 at tt
     - ns
     - clear-hold timer of the bias schematic, not measured in CI
   * - Q reads 0000 and the macro is armed after PD release
     - within 1000
     - ns
     - wake-up deck at every corner, CI run
   * - CLR that clears the latches
     - at least 20
     - ns
     - design rule, not measured in CI
   * - CLR that also re-arms the gates after a pulse
     - at least 300
     - ns
     - function sequence at every corner, CI run
   * - CLR after a TRIM change
     - at least 500
     - ns
     - design rule, not measured in CI; the function sequence holds 350 ns and reads right
   * - Code read after the end of a pulse
     - 150
     - ns
     - every bench, CI run

A CLR pulse of 20 ns clears the latches, and 300 ns of CLR also re-arms the
gates after a pulse. A TRIM change moves each reference by up to 80 mV, so
it is made only while CLR is asserted, and CLR stays asserted at least 500 ns
after it. 500 ns of CLR leaves part of a move of several codes on the sense
gates, which recharge through R_sh and the replica, so after a change to a
lower code the thresholds read high at first. IBIAS must be settled before
PD falls: a reference stopped in power-down that restarts slowly leaves too
little current in the trim DACs when the wake interval ends. PD must be high
while VDD ramps up and may fall only once VDD and IBIAS have settled. The
start kick of the bias lines acts on a falling edge of PD, so a power-up
with PD low can leave a false code with RDY high until CLR. sentad_ctrl
drives PD high from its reset.

Controller
----------

sentad_ctrl (rtl/sentad_ctrl.sv) runs at 50 MHz. Q, RDY and the
reference-ready input each pass two flip-flops. Every output comes from a
flip-flop, and an asynchronous reset sets PD and CLR high and the trim
register to 8 on every stage.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Description
   * - clock
     - input
     - 50 MHz SoC clock
   * - reset_n
     - input
     - asynchronous reset, active low
   * - enable
     - input
     - runs the macro; low requests power-down
   * - reference_ready
     - input
     - IBIAS settled; PD stays high until it is asserted
   * - clear_request
     - input
     - one-clock firmware clear, a CLR pulse of 4 clocks
   * - trim_load
     - input
     - one-clock load of trim_code
   * - trim_code[15:0]
     - input
     - four 4-bit codes, bits 3:0 for stage 1 (TRIM1)
   * - code[3:0]
     - output
     - the code as read while armed
   * - event_flag
     - output
     - sticky, set when any bit reads 1 while armed, cleared by
       clear_request
   * - ready
     - output
     - high while armed, from the synchronised RDY after it was seen low
   * - power_down, clear, trim[15:0]
     - output
     - to PD, CLR and TRIM1 to TRIM4 of the macro
   * - macro_code[3:0], macro_ready
     - input
     - from Q and RDY of the macro

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - State
     - Behaviour
   * - OFF
     - PD and CLR high, until enable and the synchronised reference-ready
       are both high
   * - LOADING
     - one clock with CLR high before the trim register takes the new code
   * - CLEARING
     - CLR high for 4 clocks after a clear request, or 25 clocks after a
       trim load
   * - WAITING
     - CLR low, ready low, until the synchronised RDY has been seen low and
       has returned high
   * - ARMED
     - ready high, code follows the synchronised Q, event_flag set on any 1

Firmware sequence:

#. Settle the bias reference, then assert reference_ready and enable.
#. Load the four trim codes that the production trim found with one
   trim_load, and wait for ready.
#. On event_flag, read code, log it and start the recovery that it calls for.
#. Pulse clear_request, then wait for ready before the next event counts.
#. Before power-down, drop enable; after it, wait for ready again.

The controller's figures:

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Source
   * - Failures of the self-checking bench around the model
     - 0
     - ctrl bench, CI run
   * - Unknown outputs after reset in Icarus
     - 0
     - ctrl_reset bench, CI run
   * - Routing violations, ORFS sky130hd, 100 um die
     - 0
     - flow bench, CI run
   * - Setup and hold slack at ss_100C_1v60, 50 MHz, 5% derate
     - 13.20 and 0.64 ns
     - flow bench, CI run
   * - Setup and hold slack at ff_n40C_1v95, 50 MHz, 5% derate
     - 15.10 and 0.19 ns
     - flow bench, CI run

Trim
----

Trim is set at 27 C and 1.8 V. The production trim search
(``python3 -m sentad.trim``) finds each stage's nearest code, when every
pulse meets settled sense gates, from set or clear answers at chosen
amplitudes, one pulse at a time: four pulses at the target find the last
code that still sets, and one more pulse between that code's threshold and
the next decides the nearer. It asks the tester for each pulse on its
standard output (stage, code, amplitude and the four codes to apply) and
reads ``set`` or ``clear``, or takes the answers from a file, and writes the
four codes only once every stage is found. The tester holds CLR at least 500
ns after each code change, waits for RDY and reads Q 60 ns or more after the
pulse. With only 500 ns of CLR and a pulse soon after RDY, the gates have
not settled after a change to a lower code, and the search can end one code
below the nearest. The trim bench runs the same search on the simulated
macro, where each pulse starts from an operating point solved at its code
and so meets settled gates, and reads Q 60 ns after each pulse.

A threshold follows K (2.75 + code), so a step is about 9% of the threshold
at code 8 and the nearest code leaves up to about 4.5%.

Plots
-----

The plots are drawn by sentad/plots.py (``make plots``) from the CI run's
values, and the trim curves from the model records in doc/records, which
sentad/records.py writes (``make records``).

.. figure:: code_amplitude.png

   Code against amplitude after trim at the three corners (monotonic bench,
   CI run, extracted core and bias schematic).

.. figure:: threshold_temperature.png

   Trimmed threshold error against temperature at 1.62 and 1.98 V on each
   process (trim bench, CI run, extracted core and bias schematic).

.. figure:: trim_curves.png

   Threshold of each stage against its code at tt (model records, every
   stage with the parameters that the model bench measures on the extracted
   core at tt).

.. figure:: threshold_width.png

   Q[0] and Q[3] thresholds at code 8 against pulse width at tt: the model's
   curves (model records) and the transistors' thresholds at 25 and 50 ns
   (width bench, CI run, extracted core and bias schematic).

.. figure:: sentad_core_layout.png

   The drawn core, 43,794 um2.

Open items
----------

Four project, stretch and plan figures are not met. They are listed with their
reasons in the project's open items and gate nothing.

- A pulse 25 ns wide needs 12.4% (Q[0]) and 11.8% (Q[3]) more amplitude
  than a 50 ns one at ss_cold, against 10% in the project's width rows,
  after the recorded attempts of the design notes. At tt and ff_hot it needs
  at most 8.7%.
- The threshold sigma before trim is 7.0, 9.7, 6.5 and 7.5% against the
  specification's stretch aim of 5%, after three recorded attempts. The
  trim corrects it, and every trimmed mismatch sample lies within 20%.
- tau_G of stage 1 reaches 345 ns at ss_cold against the planned 300 ns,
  while the ramp, step and negative-pulse rows are met at every corner.
- A trim step is about 9% of the threshold at code 8, against the plan's
  5.5%, because the trim must correct at least -35% of untrimmed error
  with 16 linear codes.

The end of the wake interval moves by about 100 ns with the simulator's
time steps, and the settling of the sense gates at the end of wake-up with
1 pF on IBIAS at ss_cold was last measured on the first cut. These are open
items of the verification, and the rows that they touch are met.
