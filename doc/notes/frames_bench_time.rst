The frames bench's time at typical
==================================

Clean-clone CI runs of d0c7424 stopped the frames bench at typical at its 60-minute time-out, so the rows
frames_tt and frames were not judged there. In one of them the run had used about 59 CPU-minutes in its 60, so it
was not waiting for a core: the bench needs more CPU than the time-out gave it. A hand run of the same deck at
typical on an otherwise idle machine took 63.3 CPU-minutes (65.2 minutes of wall time) and 674,452 time points. A
second hand run that stopped at 2045.3 us, before the logic aggressor starts, took 19.4 CPU-minutes and 206,196
time points, so the last 748 us, with the aggressor, cost about 44 CPU-minutes and 468,000 points, about 196 in
each CLK period. In the run at slow that one of those CI runs saved, 68 to 86 time points of a period fall within
16 ns after one of its two CLK edges, while the shared VDD swings over 7.9 mV after each replayed charge.

A digital CLK for the cosimulated benches was tried: a NAND fed back on itself with a half-period delay, so
that CLK had no analog node and no time-step breaks at its corners. Over 300 us from power-up at typical it cut
the run from 165 s and 30,996 time points to 44 s and 8,893 points, with the sequencer's output edges unchanged
to within the saved time step. It was dropped: the specification asks benches to feed clocks through a real
source impedance with real edges, a review of the change showed that the aggressor's window would still
dominate the frames bench (cases K1 to K3 in the design review), and the power bench stopped under it with
"time reversal in Icarus Shim VPI".

The fix is the frames bench's time-out, now 120 minutes in the channel's sign-off configuration, so that the
run reaches its end and its rows are judged on their figures. The bench itself is unchanged. The same CI run
took 59 minutes at slow, and the testmode bench, which has the same acquire phase, 37, 41 and 51 minutes at
typical, slow and fast (31 CPU-minutes at typical in a hand run on an idle core), so the testmode time-out is
now 90 minutes.

These figures come from hand runs of the frames deck that the clean-clone run of d0c7424 wrote, with its
models and options, and from 300 us trial decks cut from it.
