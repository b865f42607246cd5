Leakage servo cells: trim bias and acquire speed
================================================

The study's trim servo (note on the input DC path, attempt 45) now runs from IBIAS in two cells,
``cells/leakage_servo.sp`` and ``cells/servo_bias.sp``, which are in the channel only on the branch input-stage
(see the last section). The figures below come from block decks run by hand
(the preamplifier of the study and a second stage on the 1 pF unit, each with the two cells, 4 s from a reset
held for 1 s, schematic, no mismatch, ``gmin=1e-15``). The decks were not kept in the repository; the attempts
are numbered 49 onward in ``doc/notes/study/leakage_servo_attempts.rst``.

Trim tail at 200 pA
-------------------

The study's 40 pA tail and 20 pA pos sink cannot be NMOS mirrors. At ff and 70 C a 0.5u/4u sg13_lv_nmos
passes 3.6 nA with its gate on its source, and even a 0.15u/400u finger passes about 80 pA, so a 20 pA
sink would need its gate about 0.19 V below its source. We run the tail at 200 pA instead (one 0.15u/400u
finger mirrored from five at 1 nA, which holds 188 to 222 pA over the corners) and split it over ten equal
0.5u/2u fingers: the trim finger on g, a balance finger on vn and eight spill fingers on vn. At the centre
each carries 20 pA. On the preamplifier the balance finger drains into pos and replaces the matched sink,
so no picoampere device is needed in the preamplifier. The second stage uses 38 spill fingers (centre
5 pA), because its pair leaks only 1.5 to 11.3 pA into neg2.

Other failures met
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - VOUT1 33 to 43 mV below 1.05 VREF (attempt 49)
     - A single weak-inversion 5T stage supplied the divider and the replicas (about 80 nA) from an input
       imbalance.
     - Two-stage buffer with a Miller capacitor and zero resistor, within 1.5 mV of 1.05 VREF (attempt 50).
   * - The study's vsl sits at -2 mV at ss, 1.08 V and 0 C, so no sink can feed it.
     - vsl was a PMOS diode below VOUT1 with a current sink.
     - vsl is an NMOS diode fed from vdd, 0.24 to 0.31 V below VOUT1 at every corner.
   * - Second-stage deck stalls near 10 us steps (attempt 51).
     - The pseudo-resistor's floating stack nodes with ``gmin=1e-15``.
     - The deck leaves the pseudo-resistor out. The servo is neg2's DC path.
   * - Second stage rings by plus or minus 0.12 V at ss (attempt 52).
     - At ss its trim carries 1.5 pA (about 50 pS), so the acquire phase ends 13 mV short on g and the
       normal loop crosses near its integral zero.
     - C2a 0.1 pF, C1 3 pF, C2b 40 pF, 38 spill fingers (attempt 66).
   * - The sense mirror's output device is out of saturation at ff and 70 C (margin -13 mV), so the sense
       gain there is low.
     - Its diode and vn sat at 0.115 V (five 0.3u/10u fingers at 50 nA).
     - Two fingers of 0.3u/10u, vn at 0.16 V at ff, margin +21 mV (attempt 76).

In the channel (branch input-stage)
-----------------------------------

On the branch input-stage the preamplifier moved to the 1 pF unit (8 banks of 25 units a side, Cf two units)
with the bleeders of the study, the balance finger on pos and the servo on neg, and the second stage got its own
servo. The sequencer gained servo_hold, which main has as well. The figures below are signoff sim runs on that
branch without mismatch.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - fast
     - slow
   * - steady: OUT1 - VOUT1, OUT2 - VREF at 2 s
     - -13.1, +11.5 mV
     - -7.0, -4.3 mV
     - not finished in 30 minutes
   * - steady: pos - VREF, sinks (trim, balance, second stage)
     - +24.2 mV; 18.8, 18.5, 4.2 pA
     - +58.9 mV; 25.6, 23.3, 11.3 pA
     -
   * - gain: gain_db, fhp, flp
     - 53.69 dB, 2.50 Hz, 7.59 kHz
     - 53.32 dB, 4.92 Hz, 7.74 kHz
     - no operating point
   * - power
     - 25.0 uW
     -
     -
   * - testmode: test_gain
     - -64 % (not understood yet)
     -
     -

Three failures showed up on the way.

- ngspice found no operating point once the core sat beside the servos. Memory B's plates float in the benches'
  static tracking phase, and the ties that the first cut's include gave them had gone with the summing-node ties.
  The branch keeps those two ties (they carry 0.4 to 9 fA). At slow the operating point still fails with every
  gmin, source stepping and rshunt setting tried, and with nodesets taken from the settled state at tt, so each
  deck falls back to ngspice's short transient operating point. That leaves VREF at 0.34 V instead of 0.48 V and
  pos tens of mV from its level, and because neg follows pos across Cin, OUT1 then moves by 100 times pos's drift.
  The steady bench at slow crawls with steps near 0.1 ns from that state.
- The second stage's servo parked C2b on VREF in the acquire mode, so g's swing coupled through 40 pF into VREF's
  3 pF filter and kicked it by 0.1 V. Its target and level are now the VREF copy.
- The loops bench, with six copies of the continuous path, found no operating point at tt either and took
  10 minutes to fail.

The branch stays off main until the operating point is found at every corner and the whole-channel benches have
run at slow and fast, because their time-outs would double the length of CI.
