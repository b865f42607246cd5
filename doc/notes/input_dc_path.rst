Input DC path: bleeders and a differential trim
===============================================

The servoed input stage of the earlier attempts (a degenerated sink and a PI servo on each summing node)
did not settle in sixteen recorded attempts, and its cells did not survive into this checkout. We studied a
different split instead. Each preamplifier input gets a passive DC path to VREF, and only the small
difference between the two inputs is left to a servo. The study is a block deck with ideal bias currents
(``doc/notes/study/input_dc_path.sh`` runs it at tt, ss and ff, schematic, 3 s from a reset). It is not in
the channel, and no sign-off row reads it.

What works
----------

A stacked PMOS pseudo-resistor whose gates sit at a replica's gate (a diode-connected element of the same
size carrying 1 nA, its source on VREF) keeps its conductance over the corners. A 2u/4u element measures
35, 38 and 31 nS at tt, ss and ff. Narrow elements do not track a wide replica (a 0.15u/100u element at the
same bias gives 97, 54 and 206 pS), but they do track a replica made of their own 0.15u fingers (83, 93
and 76 pS).

With such a bleeder of 20 elements from pos to VREF and another from neg to VREF, the input pair's gate
current (84 to 87 pA at tt, about 25 pA at ss, about 310 pA at ff) leaves each node with a small drop, and
pos settles 10, 27 and 66 mV above VREF at ss, tt and ff. The OTA holds neg at pos, so neg's bleeder
carries nearly the same current as pos's. Without mismatch the two bleeders differ by 0.5 to 4.6 pA in
these runs, about what 1 to 2 mV of preamplifier offset across a bleeder gives. pos must start at its
settled level: a reset switch that ties pos to VREF releases it with a 0.1 s time constant (0.57 GOhm on
203 pF), and neg, following it, draws 50 pA through Cf, which no trim can supply.

What does not work yet
----------------------

The trim (a PMOS steering pair feeding neg, a matched source feeding pos) and its Miller PI servo do not
settle at every corner. Twelve attempts were made first, each a variant of the study deck run at the three
corners.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Attempt
     - Change
     - Result
   * - 17
     - Bleeders, undegenerated 40 pA steering pair, NMOS-input sense amplifier, 24-element integrator resistor
     - tt settles with OUT1 160 mV above its target, as if about 0.5 pA entered X (much of it GMIN, see
       below). ff rails.
   * - 18
     - PMOS-input sense amplifier, VOUT1 at 0.7 VREF
     - The trim saturates and OUT1 rests at the OTA's low rail, where its offset grows and keeps the trim
       saturated.
   * - 19
     - A copy of the integrator resistor on the reference input to cancel the leakage
     - The reference device's gate-drain leakage (about 1 pA with 0.5 V across) pulls the reference away.
   * - 20
     - Three narrow elements at an eighth of the current density (11 to 23 fA of leakage), PMOS input and a
       follower
     - tt settles 85 mV high; ss and ff collapse to the OTA's rail.
   * - 21
     - Acquire phase: most of C2 parked on VOUT1, the integrator resistor biased 300 times harder, a 100 nA
       sense amplifier
     - OUT1 ends the acquire phase within 2 mV at tt, then runs away within 100 ms.
   * - 22
     - ABSTOL 1e-14 A instead of 1 pA
     - No change, so the runaway is the circuit's.
   * - 23
     - pos reset switch removed
     - pos starts settled; the runaway remains.
   * - 24
     - PMOS switch on X instead of an NMOS
     - X no longer moves off VOUT1, the runaway remains. (About 1 pA had seemed to enter X through the NMOS
       switch; part of it was GMIN, see below.)
   * - 25
     - Degenerated steering pair (about 27 pS)
     - ff converges (-9 mV at 3 s). At tt and ss the trim device's source falls to neg's level and the loop
       latches.
   * - 26
     - Cascoded NMOS-input sense amplifier driving the pair directly, 12 pA pair referenced to a 2 nA diode
     - The acquire phase ends within 0.1 mV at tt (10 ms), then OUT1 drifts to -0.22 V; ss oscillates near
       1 Hz; at ff the trim device starves.
   * - 27
     - As 26 with C1 doubled and the sense amplifier at a constant 20 nA in both modes
     - The acquire phase now ends 22 mV off at tt and the same drift follows. Below about 0.3 V the
       preamplifier OTA's gain falls, its offset grows, and neg's bleeder then takes more current than the
       trim can replace, so the low OUT1 state holds itself.
   * - 28
     - As 26 with amp_rst held for 1 s, so that pos has settled before the release
     - pos holds its level to 0.1 mV, and OUT1 still ends the acquire phase 21 mV off at tt and runs to
       -0.22 V within 100 ms. The start-up state was not the cause; the switch-over is.

Four causes stand out. Once OUT1 falls below about 0.3 V, the OTA's offset rises faster than the trim's
proportional path can answer (by estimate, an OTA gain of about 100 there turns each volt of OUT1 into
17 pA of neg's bleeder current, against 10 pA from the trim), which makes the low state stable. Every switch and gate on the integrator's node X adds leakage that the
integrator resistor turns into offset, and the budget there is tens of fA. The acquire phase's
switch-over stores the sense amplifier's offset change (its bias changes between the modes) on the parked
capacitor, which moves OUT1 by that offset divided by the proportional ratio C1/C2 (by estimate 10 mV
becomes about 80 mV). Each saturation (the trim device's headroom at ff, the three-element resistor above about
60 mV) opens the loop into a state that it leaves only slowly or not at all.

A second round of twenty attempts (29 to 48, all on the same deck, 4 s per corner, amp_rst held for 1 s so
that pos starts settled) dealt with these causes one at a time. What made the difference:

- ngspice's default GMIN of 1e-12 S inside the OSDI MOS models put 0.5 to 1 pA of current on X that the
  devices do not carry. With ``gmin=1e-15`` the real currents at X are 10 to 90 fA (attempt 35). Every run
  of a node held by a pseudo-resistor needs this option.
- The trim is a pair of NMOS sinks with a 40 pA tail, and a matched 20 pA sink sits on pos, which gives
  about 20 pA of range and keeps the trim device's headroom at ss and ff.
- The sense amplifier has a PMOS input (0.15u/0.5u) with its drains held at VOUT1 by PMOS cascodes and the
  same 100 nA bias in both modes, and the trim's reference copies its mirror diode, so the switch-over stores
  no change of offset.
- In reset, Cf's output plate is preset to VOUT1 (1.05 VREF, the middle of the OTA's high-gain range), the
  trim gate is held at its centre and X on the sensed node; the holds are released 20 us after amp_rst.
- The open switches on X and on the parked capacitor have their gates a diode below VOUT1. With their gates
  on VOUT1 they conducted in subthreshold and shunted the 100 GOhm integrator resistor with about 0.2 GOhm at
  ff, which made attempt 41 look settled while its ff loop had 10 degrees of margin at 34 Hz.
- The integrator resistor's acquire bias is 30 nA instead of 300 nA.

Attempt 45 is the deck kept (``doc/notes/study/input_dc_path.sh``). OUT1 against its target, from 10 ms after
the acquire phase to 4 s, without mismatch:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest error
     - Error at 4 s
     - Loop gain (attempt 46)
   * - tt
     - +18.9 mV
     - +18.3 mV
     - 76.6 degrees at 1.26 Hz, loop break carrying 6 fA
   * - ss
     - +11.1 mV
     - +5.8 mV
     - no settled operating point found for the .ac run
   * - ff
     - -39.4 mV at 0.3 s
     - -6.8 mV
     - 104 degrees at 0.88 Hz, loop break carrying 87 fA

With 11 pA of extra current into neg, either sign (attempt 47), the trim reaches its balance at every corner
(33.2 and 11.3 pA of its 40 pA at ff), but the acquire phase ends with the trim gate about 20 mV short of it, so
OUT1 swings by 68 to 125 mV before the integral catches up. The 40 pF parked capacitor and about 1.5 uS of sense
transconductance make the acquire loop too slow for large corrections, and the sense gain at ff is only about
20 because the mirror's diode sits at 0.13 V there. The 18 mV at tt is about 55 fA of leakage at X (the sense
gate and the closed PMOS switch) across the integrator resistor.

The change was reviewed as the plan was (cases B1 to B9 in the design review). The review confirmed the
bleeder levels and the normal-mode margin (73 degrees), and found the trim range at ff and 1.08 V short,
the acquire mode's margin under 60 degrees, the switch leakage at X unbudgeted and the noise budget
understated (7.2 uVrms at ff once each bleeder's noise is taken at its real current).

Next steps
----------

- A faster acquire loop: more sense transconductance in the acquire phase without changing the stored offset,
  or a smaller parked capacitor, so that 11 pA of mismatch is corrected within the 50 frames.
- More sense gain at ff (the mirror diode at 0.13 V limits it), and less leakage at X for the tt offset.
- A settled operating point at ss for the loop-gain run (nodesets from the transient worked at tt and ff only).
- Then real bias currents from IBIAS, the second stage (a bleeder pair on its inputs and the same trim), the
  cells in the channel, and the steady, powerup and loops benches with ``gmin=1e-15``.
