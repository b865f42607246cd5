Leakage servo, first two attempts
=================================

The channel still has the first cut's input stage, whose summing nodes have no DC path for the pair's gate
tunnelling current. A servoed input stage was built on the 1 pF capacitor unit (200 units of Cin a side,
2 of Cf, a servo on pos, neg and the second stage's summing node) and run from 0 V through the acquire
phase. It does not settle yet, so it was kept out of the channel on a branch, whose cells are not in this
repository. The note on the input DC path has the study that followed.

On the steady bench (3 s from 0 V, schematic) the neg and second-stage sinks end within 1 pA of their
gate currents at tt, but OUT1 drifts 61 mV and OUT2 262 mV in the 10 ms after the acquire phase, and OUT2
ends on its rail at tt and ss. At ff and 70 C the gate currents reach 685 pA (neg), 514 pA (pos) and
218 pA (second stage), three to four times the plan's figure, and the summing nodes collapse to 0.1 V.

The cause is the split of the plant. With the OTA holding neg at pos, the input common mode follows only
the pos sink's error, (Cin + Cf) dv/dt = Ig,pos − Ipos, while OUT1 integrates the difference of the two
sinks' errors on Cf alone, Cf dOUT1/dt = (Ineg − Ig,neg) − (Ipos − Ig,pos). A pos sink that leaves the
acquire phase 1 pA off ramps OUT1 at 0.5 V/s, and the neg servo, at about 9 pA per volt of OUT1 in the
normal mode, cannot follow it. The second stage's sink spans only about 20 pA, and the integrators' own
gate current (18 to 38 fA through about 4 TΩ) moves their balance by up to 0.16 V.

Attempts, in order: a resistive acquire gain (loaded the sense nodes), a switched acquire amplifier (a
2.5 MHz oscillation, damped with 2 pF on the servo gate), 10 um fingers (a 60 um finger carried 66 nA
instead of 6 uA), the acquire amplifier moved onto the sensed node (it had closed a positive loop at
400 kHz through the proportional capacitor), a long narrow voltage-to-current device (a wide one left a
60 pA floor on the sink), and a symmetric pos balance (ten times less pos drift, not enough). The next
step is a neg loop much faster than the pos loop with an integrator range that covers 10 to 700 pA, or the
plan's alternative of one common-mode servo at the OTA's tail with a differential trim from OUT1.

A second pass on the same branch lifted each sink's source on a kit poly resistor (0.1 V for the preamplifier,
0.2 V for the second stage), because a 0.3u/10u NMOS passes 31 pA at VGS = 0 at tt and 0.75 nA at ff, above
the second stage's whole gate current. The acquire and normal loops now reach the integrator through one
switch behind a starved follower, which cut the step at the end of the acquire phase from 11 pA to under
0.5 pA. At tt nothing rails any more and every sink ends within 0.2 pA of its gate current, but 3 s after a
reset OUT1 still falls about 30 mV/s: the preamplifier's reset pushes 1.1 nA into the bias string, so VREF
and VOUT1 step when amp_rst falls and pos leaves the acquire phase with its sink about 40 pA off. At ss and
ff a servo's input pair saturates, the pseudo-resistor biased from its output turns off, and the loop locks
in a false state (at ff the second stage's summing node sits at 0.33 V). A lifted sink spreads its
transconductance 13 to 26 times over the corners, which the high-pass corner will follow.

The second pass made ten attempts; their per-attempt records stayed on the branch.
The next steps are a reset of the preamplifier that puts no current into the bias string (or a stiffer
VOUT1), and a pseudo-resistor bias that does not follow a saturating input stage.
