Carryover of a full-scale difference in the CDS read
====================================================

The offset bench reads both memories at the same input right after a 0.36 V difference of the other sign
(carry_a, carry_b), and the budget is 0.35 mV of carryover. With the read of cds_read_topology.rst and 0.3 pF
memories, the carry reads at tt moved from the plain offset by +0.43 and -0.50 mV. A second bench with no
previous difference split this into a level term (both memories 0.175 V above or below VREF) and a true
carryover. The carryover was +0.33 mV and came from the charge that the amplifier's input takes while OUT sits
0.35 V away from its reset level, which passes through the new memory and stays there when it is read next as
the old one. A smaller input pair and a smaller feedback reset switch barely changed it. We tried, in order:

1. 0.3 pF memories with the read switches halved: -0.67 mV carryover at tt, worse.
2. 1 pF memories: carry reads within 0.14 mV of the offset at tt, and within 0.23 and -0.58 mV at ff, 1.32 V
   and 70 C.
3. A hold switch that puts each bottom plate on VREF out of the loop: 0.13 mV more offset at the fast corner and
   about the same carryover (+0.25 and -0.50 mV), so it was not kept. The bottom plate out of the loop sits at sum's level, which the read
   sets and the signal does not.
4. Bottom plates on OUTREF (cds_read_topology.rst) with 1 pF memories: carry reads of -0.28 and -0.42 mV
   against -0.38 mV of offset at tt, and -0.22 and -0.91 mV against -0.33 and -0.27 mV at the fast corner.

What is left at the fast corner is the level term at the low input level. In the carry_b read the joined top
plates sit at 0.27 V, and the thin-oxide gates over them (the read join and the T-switches) pass more tunnelling
current than at 0.63 V. OUT drifts by -0.54 mV over the 15 us read there, against -0.19 mV at VREF, and the
average over the valid cycles takes half of that. Narrower top-side T-switches and join gates cut it a little
(-0.79 mV) but left the 1 pF memory unsettled after six cycles of tracking at the slow corner, so they were not
kept.

These figures come from hand runs of the offset bench on the schematic without mismatch, with the wire estimates.

With 16 cycles of tracking in the offset bench and 30 mismatch samples on the schematic, the cds_offset figure
(mean and 3 sigma of the worst read) lies between the limits below.

.. list-table::
   :header-rows: 1

   * - Corner
     - cds_offset band
     - carry reads
     - smallest OUT - OUTREF for a 0.36 V difference
   * - tt
     - -0.378 to -0.153 mV
     - -0.32 to -0.01 mV
     - +359.5 and -358.7 mV
   * - slow
     - -0.434 to -0.300 mV
     - -0.24 to +0.02 mV
     - +359.5 and -358.9 mV
   * - fast
     - -1.018 to -0.537 mV
     - -0.99 to -0.03 mV
     - +359.0 and -357.6 mV

The fast corner's carry_b read still sits 0.6 to 0.7 mV from its offset, twice the 0.35 mV budget, for the
reason given above.

These figures come from signoff sim of the offset bench on merframe.toml, schematic, 30 samples at each corner.
