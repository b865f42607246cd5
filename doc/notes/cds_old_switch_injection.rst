Offset from the x_old switch
============================

The old memory's top plate joins sum half a cycle after cds_rst has fallen, so the charge that the x_old gate
draws when it closes is taken from inn, sum and the old memory, and shows in OUT. The offset moved by about
-5 mV per um of NMOS width and +4 mV per um of PMOS width, which made it the largest systematic term. We made
the PMOS 0.4 um against 0.5 um for the NMOS, which brought the nominal offset to 0.02 to 0.56 mV in magnitude
over the three corners. A sequencer that raises x_old at cycle 1, half a cycle before cds_rst falls, would let
OUTREF supply that charge instead. We tried it on the offset bench and got -0.1 to -0.3 mV at typical and slow,
but it has not been adopted, because the sequencer owns that timing.

These figures come from the offset bench without mismatch, run while designing the cell.

The switch named here is the one the cell now calls the new memory's switch (x_new, towards sum). Its halves
were resized once the core was drawn: the NMOS is 0.35 um and the PMOS 1.21 um in A and 1.29 um in B, which
cancels the drawn cell's read offset (note on the core's layout parasitics, runs 30 to 32).
