Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. They worked
concrete cases by hand and reported faults that they could show. A second reading of the plan added cases 12 to
16, which were worked through against the first circuits. The changes that the first circuits brought to the
plan were reviewed the same way, which gave cases 17 to 21. The first circuits also showed that the thin-oxide
input pair's gate current had no DC path, so the plan gained a leakage servo on each summing node and was
reviewed once more. That review's findings are cases G1 to G7, as numbered in "Design review of the merframe
plan", section "Review of the change for gate tunnelling". The core's read then changed (bottom plates
switched and top plates joined, 1 pF memories, bottom plates sampled on OUTREF; see the note on the read
topology), and a reviewer who saw only the specification, the plan and that change worked it through by
hand with three .op runs. Its findings are cases C1 to C8. A study of a different input DC path (bleeders
on pos and neg, a steering trim on neg with a Miller PI servo, see the note on the input DC path) went to a
reviewer who saw only the specification, the plan, that change and the limits, and who worked it with .op
and .dc runs of kit devices and hand loop models. Its findings are cases B1 to B9. The study then became two
cells (the leakage servo and its bias from IBIAS), the second stage moved to the 1 pF unit with its own servo,
and the sequencer gained servo_hold. That change went to a reviewer who saw only the specification, the plan,
a description of the change and the limits, and who worked it with small .op, .dc and .noise runs of kit
devices and hand calculations. Its findings are cases D1 to D8. The cells are in the channel only on the
branch input-stage, so none of the B and D cases is covered by a sign-off row yet. A change that would have
made CLK a digital clock in the cosimulated benches, to shorten the frames bench, went to a reviewer who saw
only the specification, the plan and a description of the change, and who worked it with small ngspice decks
that counted time points. Its findings are cases K1 to K3, and the change was dropped (note on the frames
bench's time).
Each row gives the failing case, its severity, what the design does about it and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A preamplifier-sized pair in the second stage (VSG about 0.3 V) tops OUT2 out near VREF + 0.1 V, so full
       scale loses 1 to 4 dB at ff and 70 C.
     - serious
     - The second-stage OTA keeps the topology with its own small, long strong-inversion pair (VSG at least
       0.45 V) and a cascode bias replicated from it.
     - rows frames and frames_tt; the frames bench prints the OUT2 extremes.
   * - 2
     - About 1 pF of pair gate at the second stage's summing node and an uncounted memory load put the low-pass
       corner at 2.5 to 4.9 kHz.
     - serious
     - Small second-stage pair, CL2 sized with the tracking memory and Cf2 counted, centred near 8 kHz.
     - row lpf at every corner.
   * - 3
     - A charge-transfer CDS read empties the memories, so the next difference is a sample and the test zero frame
       is gone before the step capture.
     - serious
     - Non-destructive flip-around read with both memories in series in the CDS feedback path and the offset on
       its own capacitor.
     - rows frames and test_gain; the offset bench reads both polarities.
   * - 4
     - A 100 mV TEST_IN level asks OUT2 for 0.5 V, and a single level needs VREF known to 0.6 mV.
     - serious
     - TEST_IN stays within VREF plus or minus 40 mV, and the tester uses the difference of two levels.
     - row test_gain; the testmode bench prints the OUT2 peak.
   * - 5
     - Eight frames cover a third of a 1 kHz period, so no gain can be fitted.
     - serious
     - Three settling frames, sixteen measured, a sine fit with the first-difference response divided out.
     - rows frames and frames_tt; the fit has its own unit tests.
   * - 6
     - A transistor-level sequencer makes each whole-channel transient 7 to 17 minutes.
     - serious
     - The sequencer runs as RTL under d_cosim in the frames and testmode benches; the gate netlist runs at
       transistor level in the power bench only.
     - CI wall time in the README.
   * - 7
     - The reset memory's kick, the loop-gain error and the electrode divider give 53.45 dB at typical.
     - serious
     - Gains are referred to the IN-REF pins, the memory is at most 3 % of the OUT2 load, and the ratios are
       centred on the computed losses.
     - row frames_tt.
   * - 8
     - A 30-sample 3-sigma estimate has no room in a 0.6 mV systematic and 0.45 mV sigma budget.
     - serious
     - Budget of 0.5 mV systematic and 0.35 mV sigma.
     - row cds_offset, 30 samples at each corner.
   * - 9
     - An open top-plate switch leaks about 15 pA at 70 C and moves the held test zero frame by up to 11 %.
     - serious
     - T-switches on the top plates with the midpoint at VREF while holding.
     - row test_gain at the fast corner; the testmode bench prints the droop of the held memory.
   * - 10
     - Phases that end and begin on one CLK edge overlap by the decoder skew, and a combinational decoder can
       glitch into track while a memory is read.
     - serious
     - Every phase is a register output, and each hand-over has half a CLK period of non-overlap.
     - RTL testbench non-overlap and glitch cases.
   * - 11
     - A capture taken straight after reset, or after an early STROBE, holds VREF or a kicked OUT2.
     - serious
     - TEST_EN is accepted only after the acquire phase (case G2) and one full normal frame after it, STROBE only
       from cycle 120, and a missing STROBE leaves the memories holding.
     - RTL testbench cases for reset, early, late and missing STROBE and test entry.
   * - 12
     - At power-up both preamplifier gates start at 0 V and the REF-side gate charges only through its
       pseudo-resistor (about 22 s at ff and 70 C), so OUT1 stays saturated long after TEST_EN is accepted.
     - serious
     - Reset switches across the pseudo-resistors of both stages, closed by amp_rst from RST_N until one full
       frame after its release. The servos' acquire phase follows (case G2), and TEST_EN is refused until one
       more full frame has run after it.
     - A power-up transient from all nodes at 0 V that ends in a correct gain reading is not built yet and is on
       the pending list. A first run of the two stages from 0 V showed OUT2 leaving VREF after the reset
       because of the pairs' gate leakage (see the note on gate leakage).
   * - 13
     - VREF is on no pin, so a part with VREF 10 % low sees test steps of +75 and +15 mV and reads 42 % low gain.
     - serious
     - While RST_N holds the channel in reset, amp_rst closes the second stage's reset switches and OUT2 sits at
       VREF plus the OTA's offset, so the tester reads VREF at OUT2 without loading the reference. The testmode
       bench samples OUT2 in reset and sets both TEST_IN levels from that reading.
     - row test_gain at every corner.
   * - 14
     - In the frames and testmode benches only the phase buffers draw logic current, so a channel upset by
       clock-rate supply spikes through 1 ohm and 1 nH passes every row.
     - serious
     - A first aggressor of four toggling kit flip-flops with large buffers (4.8 uA at typical) took 371 s of CPU
       for 42 us alone. The logic beside the channel is therefore modelled by a source on the shared VDD that
       draws, at each CLK edge, four times the supply charge that the gate-level sequencer draws at transistor
       level (case 20). benches/include/logic_aggressor.sp is that source (3.88 pC on each rising and 3.28 pC
       on each falling edge, see the note on the clock aggressor).
     - Open, on the pending list, until the frames bench instances logic_aggressor.
   * - 15
     - The tester sees neither the memory parity nor a valid flag, so a fixed STROBE count reads the wrong frame
       half the time, and an undefined return of Ctest leaves 6 % of a step in the next zero frame.
     - serious
     - The zero frame is taken in whichever memory is captured at the accepting STROBE, the result frame is fixed
       by STROBE count, and Ctest returns to VREF at least four frames before another zero frame.
     - RTL testbench cases for test entry on both parities and for back-to-back sequences.
   * - 16
     - A full-scale tone at 9.5 kHz with the low-pass corner 30 % high gives plus or minus 0.343 V at OUT, beyond
       a CDS output range of plus or minus 0.3 V.
     - serious
     - The CDS amplifier keeps an open-loop gain of 200 from 0.19 to 0.92 V at the slow corner (OUTREF 0.54 V
       plus or minus 0.35 V). At the fast corner the low side reaches only 0.25 V below OUTREF at that gain.
     - A full-scale transient near 9.5 kHz at every corner is not built yet and is on the pending list.
   * - 17
     - The flip-around read carries a few percent of the previous frame's difference. After a 0.25 V
       difference, a frame with both memories at the same input reads 5 to 17 mV instead of the offset alone,
       against a 2 mV offset limit. A fixed change of Cin cannot cancel a one-frame memory.
     - serious
     - Not fixed. Holding each memory with its bottom plate on VREF between reads and precharging the joined
       node before each read are the directions to try. Cin is centred on the 1 kHz frame gain meanwhile.
     - An offset case whose previous difference is full scale is not built yet and is on the pending list.
   * - 18
     - OUT2 and OUT are now pins that a tester touches, but the benches load them only with the next stage.
       About 3 pF more on OUT2 takes the slow corner's low-pass corner below 5 kHz, 8 pF makes the test-mode
       reading 3 % low at slow, and 10 pF on OUT cannot be slewed within the valid window.
     - moderate
     - Not fixed. The tester load on OUT2, OUT and OUTREF must be stated and put into the gain, low-pass and
       testmode benches, or the pins buffered.
     - On the pending list.
   * - 19
     - Cin of 112 units makes up for a loss in the read, so the gain at OUT2 sits at 54.5 to 54.7 dB, within
       0.3 dB of the upper limit.
     - minor
     - Accepted for the first cut. Cin goes back towards 105 units once the read error of case 17 is fixed.
     - row gain at every corner.
   * - 20
     - With the power bench on the RTL, no bench carries the sequencer's own register current, including the
       counter that wraps on the capture edge.
     - minor
     - ``make aggressor`` runs the gate netlist at transistor level over two short windows around a capture,
       measures the supply charge of each CLK edge and writes benches/include/logic_aggressor.sp. It is kept
       out of CI for its CPU time (about 10 minutes).
     - ``make aggressor`` at tt: 4.1 to 4.35 uW, at most 969 fC on a rising and 820 fC on a falling edge (note
       on the clock aggressor). Replayed in a bench with case 14.
   * - 21
     - Three test sequences with re-entry at the ninth STROBE need about 25 frames, not 18, so the testmode bench
       runs longer than the 8 minutes planned.
     - minor
     - Accepted. The bench's time is recorded in the sign-off logs and the bench has a time-out of 90 minutes.
     - CI wall time in the README.
   * - G1
     - A servo zero made by a pseudo-resistor follows its spread of three decades (1.2 TΩ at tt, 13 GΩ at ff and
       70 C, 42 TΩ at ss and 0 C). A zero at 0.25 Hz at tt moves to about 22 Hz at ff, which leaves about 12
       degrees of phase margin and 13 dB of peaking.
     - serious
     - The proportional term comes from a capacitor ratio, and the integral zero is placed at 0.5 Hz or below at
       ff and 70 C.
     - Rows pm_servo_pre and pm_servo_stage2 at every corner, in the normal and the acquire mode, and row hpf.
       The servo loops in the loop bench are not built yet, listed as pending.
   * - G2
     - At power-up the servo capacitors start at 0 V, and in reset the switches carry the gate current, so the
       servos learn nothing. After amp_rst falls OUT1 ramps at 85 V/s at ff (170 pA into 2 pF). With TEST_EN
       accepted one frame later, OUT1 moves 13.6 mV during the four-frame hold against a 15 mV test step.
     - serious
     - After amp_rst the sequencer runs an acquire phase of 6400 CLK periods (50 frames, 2 ms) with the
       integrators' pseudo-resistors bypassed. It counts CLK cycles, so it ends whether STROBE comes or not.
       TEST_EN is refused until the phase has ended and one more full frame has run. The bypass switches must
       leave under 1 pA of sink error.
     - The sequencer testbench's acquire cases (length, start half a period after amp_rst, no glitch, re-entry
       after RST_N, TEST_EN refused during and just after the phase and accepted one frame later). Rows powerup
       and test_gain. The steady bench prints OUT1's drift after the acquire phase. The powerup bench is not
       built yet and is on the pending list.
   * - G3
     - With the inputs at 0.45 V the pair's source sits at 0.683 V at ff and 70 C. The pair's output conductance
       rises from 0.32 uS at 0.20 V across it to 2.1 uS at 0.12 V, so OUT1 tops out at 0.43 to 0.46 V and an
       open-loop gain of 73 dB is lost at 0.50 V.
     - serious
     - OUT1 gets a DC level of its own, about 0.33 V, set by the neg servo, and Cin2 blocks it.
     - Rows gain and frames at the fast corner. The fullscale bench is not built yet, listed as pending.
   * - G4
     - A second-stage pair that keeps VSG at 0.443 V at ff and 70 C needs 0.569 V at ss, 1.08 V and 0 C. With a
       0.45 V input that leaves 61 mV for a cascoded tail that needs 0.2 V. The same sizing gives a gm of 2.3 to
       2.6 uS, and with the 1 pF probe the low-pass corner falls to about 5 kHz.
     - serious
     - A single-device tail, a lower input level of the second stage's own if the slow corner needs it, and CL2
       centred again with the probe load.
     - Rows lpf and frames at the slow corner. The fullscale bench and the crossings are not built yet, listed as
       pending.
   * - G5
     - A minimum-area sense gate on pos puts its flicker noise on the input, weighted by fc/f above the servo
       corner. A 0.15u/0.13u gate gives about 12.5 uVrms at fc = 1 Hz, which takes the noise row to about
       14 uVrms.
     - serious
     - A sense gate of at least 20 um² with its gate current counted in the sink, or the OTA's tail sensed against
       a replica. Every sense stage and reference is counted in the noise bench.
     - Row noise at every corner. The servos' sense stages are not built yet, listed as pending.
   * - G6
     - The second stage's summing node was missing from the noise budget. Its current noise reaches the input
       through Cf2 × 500 = 50 pF, so at ff and 70 C 11 pA of gate shot noise and a 20 GΩ sink give 2.1 uVrms
       and a total of 6.4 uVrms.
     - moderate
     - The second stage uses the 1 pF unit too (Cf2 = 1 pF, Cin2 = 5 pF), which refers that node through 500 pF.
     - Row noise at every corner.
   * - G7
     - The offset arithmetic did not close. A 0.5 mV systematic offset, 3 × 0.35 mV and 0.7 mV of carryover add
       to 2.25 mV against the 2 mV row, and the 0.35 V difference behind the carryover exceeds the ±0.3 V OUT
       range.
     - minor
     - A carryover budget of 0.1 % (0.35 mV) and an OUT range of ±0.35 V.
     - Row cds_offset. The offset bench's carryover case is not built yet, listed as pending.
   * - C1
     - At ff, 1.32 V and 70 C the change's own figures give a carry read of −0.91 mV against −0.27 mV of offset,
       0.64 mV or 0.18 % of 0.35 V against the 0.1 % budget, and 0.5 + 3 × 0.35 + 0.64 = 2.19 mV against the
       2 mV row. The slow corner was not reported.
     - major
     - The offset bench reads both polarities after a 0.36 V difference at every corner with 30 samples, and
       the row takes the worst read. On the schematic the row holds at every corner (−1.35 mV worst, fast), but
       carry_b still sits 0.6 to 0.7 mV from its offset at fast, over the 0.35 mV budget. The drawn core misses
       the row (−5.76 mV at fast, 30 samples), listed as pending.
     - Row cds_offset (schematic) and core_offset (extracted).
   * - C2
     - The carry reads also measure the offset at another common level. The on join NMOS (0.5/0.13 um, ff,
       70 C) tunnels 37, 24, 7.4 and 0.9 pA into the joined top plates at 0.20, 0.27, 0.45 and 0.70 V, so at
       0.20 V OUT ramps by −38 uV/us, −0.57 mV over the valid window, and the read reaches about −1.4 mV before
       mismatch.
     - major
     - Not fixed yet. A smaller join device, or a dummy gate on sum, and an offset case at 0.20, 0.45 and
       0.70 V with no previous difference are the next steps.
     - Listed as pending (carryover).
   * - C3
     - The new memory's top T-switch opens onto a plate that floats in the read, so bottom-plate sampling no
       longer rejects its charge, about 0.4 mV across the range by hand.
     - moderate
     - Not sized against it yet. The offset bench's range and carry reads see it.
     - Row cds_offset.
   * - C4
     - A 1 pF memory on about 11.7 pF kicks OUT2 by 8.5 %, and 3.2 to 4.3 % is left after 20.6 us of tracking,
       which lowers the frame gain by 0.28 to 0.38 dB.
     - moderate
     - Accepted within the frames row. The test-mode reference is taken through the frame path, so it sees
       the same kick.
     - Rows frames and test_gain with the 1 pF memories (frames 54.22 dB at tt).
   * - C5
     - On joining, the old memory's top plate moves from y to x, so the difference carries 1 + Cpt/C, +0.3 to
       0.5 % of gain with 3 to 5 fF on the top plates.
     - minor
     - Accepted. The extracted core reads 2.5 % high on the range case, which the layout must bring down.
     - Row core_offset's range reads; listed as pending with the layout.
   * - C6
     - The larger memory moves the low-pass corner from 8 to 7.5 kHz, 5.3 kHz at −30 %.
     - minor
     - Accepted.
     - Row lpf at every corner and at the crossings.
   * - C7
     - Off transmission gates on the held memory's floating top plate carry about 6.4 pA at ff and 70 C, 1.1 mV
       over a four-frame hold, 1.5 % of a 75 mV step.
     - minor
     - The held zero frame is the same in both tester runs, so the droop cancels in the two-level result.
     - Row test_gain; the testmode bench prints the held memory's droop.
   * - C8
     - With sum at OUTREF (0.54 V) a PMOS input pair needs a long weak-inversion device and an uncascoded tail
       at ss, 1.08 V and 0 C.
     - minor
     - The CDS amplifier's pair is wide (20u/1u) in weak inversion, with a single tail device.
     - Row cds_offset at the slow corner.
   * - B1
     - At ff, 1.08 V and 70 C the trim must reach at least 9 to 11 pA at 3 sigma (the pair's offset at 10 pA per mV
       over the bleeder's incremental 0.1 GOhm, 1.9 % bleeder mismatch, the gate currents' difference). At 28 pS
       that needs the trim gate 0.39 V from its reference and 0.73 V of source swing, against 0.38 V between neg
       and the supply with saturation margins.
     - serious
     - Not fixed. Larger bleeder elements for less mismatch, a larger trim tail with a proportionally smaller
       C1/C2, and the budget taken with the bleeder's incremental resistance at ff.
     - Study deck (attempt 25 starves the trim device at tt and ss); no row yet.
   * - B2
     - pos starts at VREF after a reset and settles with a 0.1 s time constant, so the trim arrives after the
       acquire phase, at 55 to 65 mV of OUT1 per pA, and OUT1 clips at about 1 sigma of mismatch.
     - serious
     - pos is no longer reset to VREF, so it starts settled (attempt 23). At power-up it still takes about 0.5 s,
       which RST_N must cover.
     - Study deck; a steady and a powerup bench are not built yet.
   * - B3
     - In the acquire mode the parked capacitor stays on the integrator's output and the integrator's own feedback
       factor is 0.0068, so the acquire loop's margin is 39 to 59 degrees for 5 to 14.6 uS of sense
       transconductance.
     - serious
     - Not fixed. Park the capacitor on a follower, or a smaller acquire speed-up over a longer acquire phase.
     - Row pm_servo_pre in the acquire mode, not built yet.
   * - B4
     - Switches on X leak: an on minimum NMOS passes 1.4 pA at ff, which moves OUT1 by 0.12 V through 150 GOhm.
     - moderate
     - The switch on X is a PMOS and the open switches' gates sit a diode below VOUT1 (attempts 24 and 45). Part of
       the 1.4 pA may be ngspice's GMIN, which put 0.5 to 1 pA on X in the study until it was set to 1e-15 S.
     - Study deck; steady bench not built yet.
   * - B5
     - Each bleeder's noise at its real current is about 9.3e-29 A2/Hz at ff, equal to the gate's own shot noise,
       so the noise at ff is about 7.2 uVrms, not 6.4.
     - moderate
     - Accepted as an estimate within the 8 uVrms row; to be run by the noise bench with the bleeders carrying
       their current.
     - Row noise, not run on this path yet.
   * - B6
     - With half the nominal trim transconductance and the integrator resistor at its ss value the margin is 58
       degrees; three 0.15u elements at the characterised bias give 36 GOhm, not 150, and 46 degrees.
     - moderate
     - Not fixed. The resistor's element and replica are to be stated and the zero kept at or below 0.24 Hz.
     - Row pm_servo_pre, not built yet.
   * - B7
     - The offset stored at the switch-over is 24 mV at 3 sigma for a 0.15u/1u input pair, which moves the trim by
       0.67 pA.
     - minor
     - Within the 1 pA of the plan. The study shows the larger effect of the sense amplifier's offset changing with
       its bias between the modes.
     - Study deck (attempt 26).
   * - B8
     - Tying X to VOUT1 in reset leaves the integrator open loop, so each acquire phase starts fully steered.
     - minor
     - No reset hold in the study; the acquire phase starts from whatever reset leaves.
     - Study deck.
   * - B9
     - The REF side's 1.4 Hz is not an output corner, because neg's bleeder cancels it, and the budget left out the
       second stage's trim loop. The two trim loops give 1.5 Hz nominal and 3.5 Hz at twice the transconductance.
     - minor
     - Accepted for the hpf budget; the 1 Hz stretch row would be missed.
     - Row hpf, not run on this path yet.
   * - D1
     - At the end of the acquire phase C2b's parked plate leaves VOUT1. The reviewer took g to be forced to
       VOUT1, a jump of 0.17 to 0.42 V that steers 182 to 295 pA into the trim and drives OUT1 to its rail
       within 1 ms.
     - serious
     - Not reproduced. The parked plate returns to x, which the sense loop holds at VOUT1 within the sense
       amplifier's offset, so C2b keeps its charge and g does not move. The block decks hold OUT1 within 17 mV
       from 10 ms after the acquire phase at every corner, and with 11 pA of extra current into neg.
     - Block decks (note on the leakage servo cells, attempts 76 and 79); the steady bench on the branch prints
       the drift over the 10 ms after the acquire phase (-3.0 mV at fast).
   * - D2
     - The second stage's servo in the acquire mode has 41, 54 and 30 degrees of margin at tt, ss and ff,
       against the 60 of row pm_servo_stage2.
     - serious
     - Not fixed. Attempts 66 to 78 found no capacitor set that meets 60 degrees in both modes.
     - Block decks; row pm_servo_stage2 is pending.
   * - D3
     - At ff, 1.32 V and 70 C each bleeder carrying 290 pA makes as much current noise as 645 pA of shot
       current, which puts the input-referred noise at 8.0 uVrms (7.0 with the 170 pA of gate current that the
       reviewer simulated).
     - serious
     - Not fixed. The noise bench on the branch runs with the bleeders carrying their real current.
     - Row noise, pending; not run on the branch yet.
   * - D4
     - At ff, 1.08 V and 70 C OUT1 tops out near 0.56 to 0.59 V, while VOUT1 plus full scale plus the sense
       amplifier's 3 sigma offset needs 0.557 V.
     - moderate
     - Not fixed. A lower VOUT1 and a larger sense pair are the suggested fix.
     - Crossing ff, 1.08 V, 70 C; not run on the branch yet.
   * - D5
     - pos has no reset switch and below VREF its bleeder supplies 55 to 60 pA at most, so from power-up pos
       takes 0.26 to 1.4 s to reach its level and the acquire phase learns the wrong trim.
     - moderate
     - Not fixed. An NMOS reset switch on pos leaks 0.05 to 0.16 pA, but releases pos with a 0.1 s time constant
       (note on the input DC path).
     - Row powerup, pending.
   * - D6
     - A PMOS hold switch on x would push 0.43 pA into x at ff, more than the integrator resistor can return
       (0.14 to 0.31 pA).
     - moderate
     - The hold switch on x is NMOS only. The PMOS on x joins C2b and is closed in the normal mode.
     - cells/leakage_servo.sp.
   * - D7
     - At ss, 1.08 V and 0 C the sense amplifier's pair needs 0.474 to 0.492 V of VSG, which leaves 0.115 to
       0.134 V for its tail.
     - minor
     - The tail is a single device; its saturation margin at ss is +18 mV in the block deck.
     - Block decks (attempt 61 onward).
   * - D8
     - The cascaded servo loops put the high-pass corner at 3.2 to 4.6 Hz, close to the 5 Hz row.
     - minor
     - Accepted. The gain bench on the branch gives 2.50 Hz at tt and 4.92 Hz at fast; the 1 Hz stretch row is
       missed.
     - Row hpf on the branch (signoff sim of the gain bench at tt and fast).
   * - K1
     - The logic aggressor keeps an analog copy of CLK and its replayed current pulses, so the 750 us after the
       acquire phase still dominate the frames bench: in a toy deck, 179,297 time points with the digital CLK
       and the aggressor against 178,935 with the analog CLK and the aggressor.
     - serious
     - The change was dropped; the frames bench's time-out covers its measured CPU time.
     - Hand runs of the frames deck at typical (note on the frames bench's time).
   * - K2
     - The specification asks benches to feed signals and clocks through a real source impedance with real
       edges, and a digital CLK has neither.
     - minor
     - The change was dropped, so CLK keeps its source with 1 ns edges through 100 Ω.
     - benches/include/channel_bench.sp.
   * - K3
     - The bridge that starts the digital clock sees its ramp at the next analog time point, so CLK rose at
       n periods + 1.14 ns, not 1 ns.
     - note
     - The change was dropped.
     - None needed.
