Carryover of the drawn core
===========================

The first drawn core (layout/sample_hold_cds.py) passes DRC and LVS, but its extracted netlist misses the
cds_offset limit in the carry reads, while the schematic meets it with margin. The layout places every transistor
in one row, drops each terminal on Metal2 to a Metal3 track for its net, and brings the capacitor plates up on
Metal4 to the same tracks. Each track runs from its leftmost to its rightmost column, so the floating nodes of the
read (sum, inn and the joined top plates) get long tracks, and the source and drain columns of each switch run side
by side down to their tracks.

.. list-table::
   :header-rows: 1

   * - Run (offset bench, extracted, no mismatch)
     - offset_a
     - offset_b
     - carry_a
     - carry_b
   * - 1. tracks in name order, no shields, fast
     - -32.8 mV
     - -5.2 mV
     - -12.4 mV
     - -12.4 mV
   * - 2. grounded Metal3 shield beside every track, tt
     - -2.53 mV
     - -2.60 mV
     - +9.19 mV
     - -14.88 mV
   * - 3. floating nets on the first tracks, tt
     - -0.37 mV
     - -0.28 mV
     - +3.64 mV
     - -4.56 mV
   * - 4. as 3 with inn first, tt
     - -0.37 mV
     - -0.29 mV
     - +3.10 mV
     - -4.04 mV
   * - 5. as 4 with 1.5 um gaps around the floating tracks, tt
     - -0.26 mV
     - -0.09 mV
     - +4.76 mV
     - -5.13 mV

Run 1 coupled the phase lines straight onto floating plates (19 fF from b_track_b to bot_a, 12 fF from cds_rst to
bot_b). With 30 mismatch samples, run 4 gave a core_offset band (mean and 3 sigma of the worst read) of -4.28 to
-3.80 mV at tt, -3.60 to -3.21 mV at the slow corner and -5.62 to -5.00 mV at the fast corner, always from carry_b,
while offset_a and offset_b stayed between -0.86 and 0 mV. Its floating nodes carried 40 to 100 fF to ground and
about 1 fF to out each. Most of the ground came from the grounded shields 0.3 um beside tracks that ran the width of
the cell, since Magic's rules give about 0.15 fF/um to each of them. Deleting the four couplings between inn or sum
and out or the bottom plates (4 fF in all) from the extracted netlist brought the carry reads at tt to +1.84 and
-2.79 mV, and deleting every coupling of the top plates to +2.78 and -3.56 mV, so no single coupling is the cause.

Compact placement
-----------------

The script now places the transistors in clusters along the row: memory A's switches, the top-plate join, memory
B's switches, the CDS switches and the OTA. The memory row (dummy, B, A, A, dummy, B, B, A, dummy) sits under the
memory switches, the offset-storage units under the CDS switches and the compensation units under the OTA, so that
every floating node stays within its own part of the cell. The channel is shallow because nets whose spans do not
overlap share a track. The floating nets take the first levels (bot_a and inn, bot_b, sum, top_a), 2 um apart with
a grounded shield between levels and one between the row and the channel. out and top_b run on tracks over the
row, so that their columns leave the switches upwards while the other terminal of the same switch goes down.

We found that the old memory's bottom plate is the node to watch. In a read it follows out, so its coupling to sum,
to the other bottom plate or to the joined top plates moves charge onto the new memory, which the next read then
carries. Three details of the drawing deal with it:

* A grounded Metal5 strip sits in the 1.95 um gap wherever an A unit meets a B unit (0.43 fF between the two
  bottom plates per gap without it).
* The B unit in slot 1, which lies under memory A's switches, joins slot 5 under the memory row through a TopMetal1
  strap over a Metal5 strap, with a grounded Metal5 guard between the strap and the A units. top_b's track over the
  row then no longer runs over memory A's switches.
* The new switches and memory A's top-side T-switches step their source column 0.6 um aside before it drops, which
  cuts the coupling between their two columns (sum and a bottom plate, or top_a and mid_a) to about a third.

The rows below continue the table above at the fast corner, where carry_b is worst. Each row keeps the previous
one's drawing unless it says otherwise. Run 20 was the drawing until runs 21 to 32 below.

.. list-table::
   :header-rows: 1

   * - Run (offset bench, extracted, no mismatch, fast)
     - offset_a
     - offset_b
     - carry_a
     - carry_b
   * - schematic with the wire estimates
     - -0.39 mV
     - -0.32 mV
     - -0.25 mV
     - -0.98 mV
   * - run 4 (the first drawing)
     - -0.66 mV
     - -0.51 mV
     - +3.53 mV
     - -5.44 mV
   * - 6. clusters, packed channel, quiet nets instead of shields between the floating tracks, out over the row
     - -5.33 mV
     - -2.97 mV
     - -2.53 mV
     - -6.42 mV
   * - 7. shields 0.5 um from the floating tracks, inn on bot_a's level, gate columns 0.8 um from the drain
     - -0.62 mV
     - -1.47 mV
     - +1.67 mV
     - -4.48 mV
   * - 8. top_b over the row
     - -0.63 mV
     - -1.42 mV
     - +2.01 mV
     - -4.44 mV
   * - 9. grounded Metal5 strips between all memory units
     - -0.61 mV
     - -1.41 mV
     - +1.79 mV
     - -4.18 mV
   * - 10. bot_b on the second level
     - -0.59 mV
     - -1.39 mV
     - +1.90 mV
     - -4.15 mV
   * - 11. slot-1 B unit strapped to slot 5 under the row
     - -0.66 mV
     - -1.32 mV
     - +1.59 mV
     - -3.83 mV
   * - 12. source columns of the new and top-side T-switches stepped aside
     - -0.65 mV
     - -1.33 mV
     - +1.25 mV
     - -3.59 mV
   * - 13. shield between the row and the channel
     - -0.67 mV
     - -1.33 mV
     - +0.94 mV
     - -3.31 mV
   * - 14. 2.0 um between floating levels instead of 1.4 um
     - -0.60 mV
     - -1.28 mV
     - +1.04 mV
     - -3.19 mV
   * - 15. gate columns 1.2 um out (not kept, the longer row costs more)
     - -0.59 mV
     - -1.29 mV
     - +1.12 mV
     - -3.30 mV
   * - 16. as 14 with Metal5 strips only where A meets B
     - -0.61 mV
     - -1.28 mV
     - +1.03 mV
     - -3.18 mV
   * - 16 with the compensation capacitor as one MIM (the committed drawing), signoff sim
     - -0.61 mV
     - -1.27 mV
     - +0.97 mV
     - -3.12 mV
   * - 17. slot-7 A unit strapped to slot 3 over the row (PLUS on TopMetal1 over MINUS on Metal5)
     - -0.65 mV
     - -1.07 mV
     - +1.18 mV
     - -3.17 mV
   * - 18. as 17 with the strap's layers swapped (MINUS on top) and 8.5 um above the row
     - -0.64 mV
     - -1.07 mV
     - +1.07 mV
     - -3.04 mV
   * - 20. as 18 with the new switches' source columns 1.2 um aside, B's strap under the row 2 um lower and 6 um
       more between the offset-storage units and the compensation capacitor
     - -0.65 mV
     - -1.06 mV
     - +0.77 mV
     - -2.78 mV

Run 6 failed in a new way. The quiet nets pushed inn down to the eleventh level, so inn's columns ran 13 um beside
the cds_rst gate columns (2.8 fF from cds_rst and 2.5 fF from cds_rst_late_b to inn), and the plain offset moved to
-5.3 mV. Run 7 fixed it by putting inn on the first level. The first try of run 12 also failed DRC (M2.a) because
the stepped column met its Metal2 step with a 0.1 um neck, so the step now runs 0.1 um past the column.

At tt, run 8 gave -0.41, -1.15, +1.87 and -3.49 mV, run 11 gave -0.46, -1.08, +1.47 and -2.93 mV, run 12 gave
-0.45, -1.08, +1.16 and -2.71 mV and run 13 gave -0.46, -1.08, +0.88 and -2.45 mV (offset_a, offset_b, carry_a,
carry_b).

Runs 17 and 18 take memory A's unit in slot 7 off the channel, as run 11 did for B's unit in slot 1. It now joins
slot 3 through a strap between the row and the channel, so bot_a's track ends at 65 um instead of 137 um and top_a's
at 74 um instead of 131 um. That removed only about 4 fF of bot_a's ground and 2 fF of top_a's, because most of
their ground comes from the capacitor units themselves. In run 17 the strap's Metal5 half (bot_a) ran over the
Metal4 columns of B's units in slots 5 and 6. bot_a to bot_b rose from 0.19 to 0.77 fF and bot_a to top_b from 0.28
to 0.59 fF, so carry_b got slightly worse. The first try of run 17, with the strap 5.0 um above the row, failed DRC
(TM1.b) because the strap came within 1.58 um of the TopMetal1 straps of the units under it. Run 18 puts top_a on the
strap's Metal5 half, next to those columns, and bot_a on TopMetal1 over it. At 5.5 um above the row bot_a's
TopMetal1 was then 2.1 um from the TopMetal1 straps of B's units, which gave 1.18 fF from bot_a to top_b, so the
strap went up to 8.5 um, where that coupling is 0.35 fF.

Once we knew which couplings count (next section), the later variants were judged first on the extracted netlist
alone, and only the kept one was simulated:

.. list-table::
   :header-rows: 1

   * - Variant (extracted netlist only)
     - carry_b group
     - carry_a group
   * - 18
     - 1.85 fF
     - 1.99 fF
   * - 19. as 18 with sum on the last floating level instead of top_a (not kept)
     - 1.86 fF
     - 1.97 fF
   * - new switches' source columns 1.2 um aside instead of 0.6 um
     - 1.72 fF
     - 1.93 fF
   * - also 2.0 um aside (fails DRC M2.b and shorts vdd to vss, not kept)
     - n/a
     - n/a
   * - A's strap over the row with a 2.6 um Metal5 half (not kept)
     - 1.71 fF
     - 2.12 fF
   * - B's strap under the row 2 um lower
     - 1.62 fF
     - 1.93 fF
   * - B's strap under the row 4 um lower (not kept, 0.03 fF for 2 um more height)
     - 1.59 fF
     - 1.93 fF
   * - 20. 2 um lower and 6 um more before the compensation capacitor
     - 1.28 fF
     - 1.59 fF
   * - 12 um more before the compensation capacitor (not kept, no change)
     - 1.28 fF
     - 1.59 fF
   * - 3.0 um between floating levels (not kept, 5 fF less ground on sum but 0.07 fF more coupling)
     - 1.35 fF
     - 1.61 fF

The step 2.0 um aside ran the stepped columns into the neighbouring devices' columns (DRC M2.b, and LVS found vdd
shorted to vss). The 6 um gap cut inn to out from 0.46 to 0.15 fF, so the main coupling from inn to out was between
the last offset-storage unit and the compensation capacitor, not at the CDS feedback switch. Stepping that switch's
columns apart changed nothing.

At tt, run 18 gives -0.45, -0.88, +1.00 and -2.27 mV and run 20 gives -0.45, -0.87, +0.74 and -2.03 mV. At the slow
corner run 18 gives -0.35, -0.58, +0.87 and -1.90 mV and run 20 gives -0.35, -0.58, +0.64 and -1.68 mV.

Couplings across the read
-------------------------

The ground on the floating nodes turned out to be a weak lever. We added 30 fF to ground on one node at a time in
run 17's deck at the fast corner (carry_b -3.17 mV, carry_a +1.18 mV):

.. list-table::
   :header-rows: 1

   * - Added to run 17's extracted netlist
     - carry_a
     - carry_b
   * - 30 fF from top_a to ground
     - +1.22 mV
     - -3.34 mV
   * - 30 fF from top_b to ground
     - +1.32 mV
     - -3.36 mV
   * - 30 fF from bot_a to ground
     - +1.20 mV
     - -3.29 mV
   * - 30 fF from bot_b to ground
     - +1.28 mV
     - -3.21 mV
   * - 30 fF from sum to ground
     - +1.20 mV
     - -3.33 mV
   * - 30 fF from inn to ground
     - +1.17 mV
     - -3.31 mV
   * - 1 fF from sum to out
     - +1.58 mV
     - -3.56 mV
   * - every coupling between sum, bot_a or inn and out, bot_b or top_b deleted (2.8 fF)
     - +0.47 mV
     - -2.07 mV

That is about 6 uV per fF of ground against 0.4 mV per fF of coupling between the two sides of the previous read.
Take carry_b. In the read before it (range_low), A is the new memory and B the old one. Sum, bot_a and inn hold still,
while out, bot_b and top_b move by 0.36 V. Because inn holds its charge and the amplifier holds its voltage, sum is
pinned too, so any charge that a coupling puts on sum, bot_a or inn ends up in memory A. B is tracked again before
the carry_b read, but A is read next as the old memory with that charge on it. Coupling onto the top plates does
not count in the same way, since the old memory's side of the read absorbs it. For carry_a the roles of the two
memories swap.

For carry_b the couplings that count are bot_a to bot_b, top_b and out, sum to bot_b, top_b and out, and inn to out.
For carry_a they are bot_b to bot_a, top_a and out, sum to bot_a, top_a and out, and inn to out. They add up to:

.. list-table::
   :header-rows: 1

   * - Run
     - carry_b group
     - carry_a group
     - largest terms
   * - 16 (committed)
     - 1.90 fF
     - 1.69 fF
     - sum to bot_b 0.70 fF, sum to bot_a 0.60 fF, inn to out 0.46 fF
   * - 17
     - 2.79 fF
     - 2.20 fF
     - bot_a to bot_b 0.77 fF, sum to bot_b 0.70 fF, bot_a to top_b 0.59 fF
   * - 18
     - 1.85 fF
     - 1.99 fF
     - sum to bot_b 0.70 fF, top_a to bot_b 0.64 fF, sum to bot_a 0.51 fF
   * - 20
     - 1.28 fF
     - 1.59 fF
     - top_a to bot_b 0.64 fF, sum to bot_b 0.56 fF, sum to bot_a 0.45 fF

Deleting groups from run 20's extracted netlist at the fast corner (carry_b -2.78 mV) shows what is left after it:

.. list-table::
   :header-rows: 1

   * - Deleted from run 20's extracted netlist
     - carry_a
     - carry_b
   * - ground of every floating node (about 190 fF)
     - +0.63 mV
     - -2.05 mV
   * - the carry_b group (1.28 fF)
     - +0.58 mV
     - -2.27 mV
   * - couplings of the floating nodes to the phase lines
     - +0.62 mV
     - -2.56 mV
   * - every other coupling of a floating node, a memory's own plates aside
     - +0.04 mV
     - -2.44 mV

Most of the ground sits in the capacitor units (top_b has 18 fF to ground with almost no track), so the routing
cannot remove much more of it.

What is left
------------

Run 16 still misses core_offset. With 30 mismatch samples its band (mean and 3 sigma of the worst read) is -2.61 to
-2.16 mV at tt, -2.19 to -1.78 mV at the slow corner and -3.53 to -2.86 mV at the fast corner, always from carry_b,
while offset_a and offset_b stay between -1.55 and -0.21 mV. Run 4's extracted netlist with every capacitor deleted
reads like the schematic (carry_b -1.04 mV against -0.98 mV), so what is left comes from the capacitance of the
floating nodes, and no single group carries it. Deleting groups of it from run 13's netlist at the fast corner
(carry_b -3.31 mV) gave:

.. list-table::
   :header-rows: 1

   * - Deleted from run 13's extracted netlist
     - carry_a
     - carry_b
   * - ground of every floating node (about 175 fF)
     - +0.71 mV
     - -2.38 mV
   * - ground of top_a and top_b only
     - +0.83 mV
     - -3.01 mV
   * - ground of bot_a and bot_b only
     - +0.81 mV
     - -3.04 mV
   * - ground of sum and inn only
     - +0.98 mV
     - -2.98 mV
   * - couplings of the floating nodes to the phase lines
     - +0.82 mV
     - -2.82 mV
   * - couplings between floating nodes, a memory's own plates and inn to sum aside
     - +0.49 mV
     - -2.83 mV
   * - couplings to in, mid_a and mid_b
     - +0.73 mV
     - -3.25 mV
   * - top_a to top_b alone (2.6 fF)
     - +0.97 mV
     - -3.34 mV

On run 8's netlist, deleting every coupling of bot_a and bot_b to nets other than the supplies brought carry_b from
-4.44 to -2.37 mV, while their 4 to 6 fF to outref changed nothing. The amplifier's gain is not what turns that ground
into offset: a CDS amplifier with folding sinks four times longer (64u/8u), which raises its open-loop gain at the
fast corner from 49.7 to 60.9 dB, moved run 16's carry_b only from -3.18 to -3.07 mV and the schematic's from -0.98
to -1.05 mV (offset bench at fast without mismatch, signoff sim on a copy of the project), so that change was not
kept. The couplings across the read, in the section above, are the path that runs 17 to 19 found.

Run 20 still misses core_offset, though by less. With 30 mismatch samples its band is -2.21 to -1.88 mV at tt,
-1.80 to -1.59 mV at the slow corner and -3.11 to -2.53 mV at the fast corner, again always from carry_b, while the
other three reads stay between -1.27 and +0.91 mV. The slow corner is now inside the row. The deletions above put
the floor of this drawing near -2.0 mV at the fast corner even if every routing coupling went, because the rest
comes with the capacitor units and the switches. On the drawing we would still find where sum's 0.56 fF to bot_b
sits (run 19 shows it is not the track crossings, so memory B's new switch and its neighbours are the suspects) and
keep top_a rather than bot_a next to B's wiring wherever A's wiring passes it. A real cut in the carry term needs
the schematic too, for example larger memories, since every coupling above counts against 1 pF.

These figures come from signoff sim of the offset bench on merframe_core.toml without mismatch (runs 4 and 6 to 8
at fast, runs 6, 8 and 11 to 13 at tt), from ngspice runs of the deck that signoff sim writes for the fast corner
with the schematic or a run's extracted netlist in place of the core (the schematic row, runs 9 to 16 and the
deletions), from signoff run of merframe_core.toml for the 30-sample bands, and from hand runs of the first
drawing's extracted netlist with couplings deleted. Runs 16 again, 17, 18 and 20 come from signoff sim on
merframe_core.toml without mismatch (fast, and tt and slow for runs 18 and 20), and the additions and deletions on
runs 17 and 20 from ngspice runs of the deck that signoff sim wrote for each at the fast corner. Run 20's 30-sample
bands come from signoff run of merframe_core.toml, which also passed DRC, LVS, extraction and the planted fault. The
coupling groups were summed from each variant's extracted netlist (signoff run of merframe_core.toml with only drc,
lvs and pex).

Where run 20's carry comes from
-------------------------------

Before drawing again we split each read of run 20 into the difference that the two memories hold when the read
starts and what the read adds to it. For this we added measures of the voltage across each memory to the deck that
signoff sim writes for the fast corner. Memory A, which is new in range_low, gains +0.78 mV between the start of
that read and 1 us after its end, and it takes that charge into carry_b as the old memory. B gains -1.51 mV in
range_high in the same way. What carry_b adds on top of the held difference is -2.12 mV, against -1.62 mV in
offset_b and -0.57 mV in the reads in which A is new.

Two things in that split were new to us:

* The new memory also picks up charge after its read. When the read ends, both plates of A float while B's bottom
  plate goes back from out to OUTREF and out goes back to its reset level. A coupling from top_a to bot_b then
  moves A by about half as much as a coupling from sum to bot_b does during the read. So the top plate is not a
  safe neighbour for the other memory's bottom plate after all, and the carry group of the section above misses
  these terms.
* The summing node moves in a range read at the fast corner. With out at 0.18 V, the NMOS cascode of the CDS
  amplifier has 75 mV across it and its sink 100 mV, so the gain is low there. In range_low inn rises by 2.2 mV and
  sum by 3.4 mV, against 0.13 mV and 0.25 mV in offset_b. The ground on the summing side (about 70 fF with the
  bench's estimates) and the change in the input pair's gate charge then put roughly 0.6 fC on the new memory. The
  schematic has the same motion but much less ground there.

Deleting groups from run 20's extracted netlist at the fast corner gave the figures below. The last column is A's
change over range_low, measured as above.

.. list-table::
   :header-rows: 1

   * - Deleted from run 20's extracted netlist
     - offset_a
     - offset_b
     - carry_a
     - carry_b
     - A's change in range_low
   * - nothing (run 20)
     - -0.65 mV
     - -1.06 mV
     - +0.77 mV
     - -2.78 mV
     - +0.78 mV
   * - every coupling of bot_b except to vss and top_b
     - -0.66 mV
     - -0.92 mV
     - +0.44 mV
     - -2.13 mV
     - +0.39 mV
   * - every coupling of bot_a except to vss and top_a
     - -0.79 mV
     - -0.97 mV
     - +0.27 mV
     - -2.53 mV
     - +0.55 mV
   * - sum to bot_a and sum to bot_b
     - -0.64 mV
     - -1.07 mV
     - +0.61 mV
     - -2.56 mV
     - +0.57 mV
   * - top_a to bot_b and top_b to bot_a
     - -0.64 mV
     - -1.05 mV
     - +0.44 mV
     - -2.44 mV
     - +0.56 mV
   * - every coupling among the floating nodes and out, except a memory's own plates and inn to sum
     - -0.62 mV
     - -1.03 mV
     - +0.04 mV
     - -2.02 mV
     - +0.17 mV
   * - couplings of the floating nodes to the phase lines
     - -0.77 mV
     - -0.85 mV
     - +0.62 mV
     - -2.56 mV
     - +0.74 mV
   * - couplings of the floating nodes to outref, vref, in, mid_a and mid_b
     - -0.64 mV
     - -1.06 mV
     - +0.57 mV
     - -2.70 mV
     - +0.78 mV
   * - couplings of the floating nodes to the amplifier's internal nodes
     - -0.64 mV
     - -1.06 mV
     - +0.77 mV
     - -2.76 mV
     - +0.76 mV
   * - ground of every floating node
     - -0.55 mV
     - -0.86 mV
     - +0.63 mV
     - -2.08 mV
     - +0.51 mV
   * - every coupling of a floating node except to vss, vdd and its own plate (inn to sum kept)
     - -0.74 mV
     - -0.83 mV
     - -0.32 mV
     - -1.71 mV
     - +0.12 mV
   * - none, but every capacitance of A's nets exchanged with B's
     - -1.10 mV
     - -0.55 mV
     - +0.16 mV
     - -2.42 mV
     - +0.77 mV

The last row swaps offset_a and offset_b, so the extra negative offset of the reads in which B is new comes from the
drawing, not from the devices.

Trimming the read offset
------------------------

The carry is odd in the previous difference, while the plain offset is the same for both polarities. With the
bench's input range (VREF - 0.18 V to VREF + 0.18 V) the previous difference can only be negative at the lowest
level and only positive at the highest, so carry_b and carry_a are the two extremes of real frames as well, and the
plain offset should sit between them. Run 20 reads about 1 mV low in every read, which is more than half of the
miss.

The new switches are the knob. Their PMOS halves form a channel from the summing node when a read starts, and
widening both by 1 um moves every read by about +1.1 mV. Runs 25 and 26 fit a model in which widening only B's moves
the reads in which B is new by about +2.2 mV/um and the reads in which A is new by about -1.1 mV/um, because the
charge that B's switch leaves on its bottom plate when it opens stays there until B is read as the old memory. We
used that to give both memories the same offset. Narrowing the NMOS halves moves the offset up as well, with less
coupling between sum and the bottom plates than a still wider PMOS.

The row takes, for each sample, the read of largest magnitude with its sign, and then the mean and 3 sigma of those
values. With the plain offset at zero (run 27), carry_a and carry_b are about the same size, so the worst read
changes sign from sample to sample and the band spans both (-5.08 to +3.76 mV at the fast corner), although every
read of every sample lies between -1.77 and +1.73 mV. We therefore set the plain offset about 0.3 mV above zero,
which leaves carry_a the worst read in every sample at every corner.

Runs 21 onward
--------------

Each row keeps the previous one's drawing and schematic unless it says otherwise.

.. list-table::
   :header-rows: 1

   * - Run (offset bench, extracted, no mismatch, fast)
     - offset_a
     - offset_b
     - carry_a
     - carry_b
   * - 21. run 20 with each memory's capacitors turned over, PLUS on the bottom plate (not kept)
     - -0.70 mV
     - -0.91 mV
     - +1.47 mV
     - -3.45 mV
   * - 22. run 20 with the strap over the row 14.5 um above the capacitors instead of 8.5 um
     - -0.64 mV
     - -1.07 mV
     - +0.65 mV
     - -2.68 mV
   * - 23. new switches' PMOS 0.5 um instead of 0.4 um
     - -0.53 mV
     - -0.95 mV
     - +0.77 mV
     - -2.57 mV
   * - 24. PMOS 0.9 um
     - -0.08 mV
     - -0.50 mV
     - +1.24 mV
     - -2.14 mV
   * - 25. PMOS 1.1 um
     - +0.15 mV
     - -0.27 mV
     - +1.47 mV
     - -1.92 mV
   * - 26. PMOS 1.0 um in A and 1.3 um in B
     - -0.28 mV
     - +0.28 mV
     - +1.03 mV
     - -1.39 mV
   * - 27. PMOS 1.2 um in A and 1.33 um in B
     - +0.13 mV
     - +0.13 mV
     - +1.45 mV
     - -1.54 mV
   * - 28. as 27 without the strap over the row (A's slot-7 unit rises to the channel), 17 um under the channel
     - +0.07 mV
     - +0.13 mV
     - +1.39 mV
     - -1.53 mV
   * - 29. as 28 with the original 11 um under the channel
     - +0.08 mV
     - +0.13 mV
     - +1.38 mV
     - -1.51 mV
   * - 30. as 29 with PMOS 1.47 um in A and 1.6 um in B
     - +0.39 mV
     - +0.43 mV
     - +1.70 mV
     - -1.22 mV
   * - 31. as 29 with the new switches' NMOS 0.35 um instead of 0.5 um
     - +0.36 mV
     - +0.39 mV
     - +1.65 mV
     - -1.22 mV
   * - 32. as 31 with PMOS 1.21 um in A and 1.29 um in B (the cell drawn now)
     - +0.43 mV
     - +0.29 mV
     - +1.72 mV
     - -1.32 mV

Run 21 put the TopMetal1 plates of neighbouring A and B units side by side, where the grounded Metal5 strips in the
gaps do not screen them, and bot_a to bot_b rose to 2.16 fF. Run 22's strap took top_a to bot_b from 0.64 to 0.40 fF
(10.5 um gave the same 0.40 fF), but once the offset was trimmed the strap bought nothing, so run 28 took it out.
A's slot-7 unit then rises under B's switches as before run 17, which gives 0.13 fF from top_a to bot_b, 0.20 fF
from bot_a to bot_b and 0.62 fF from sum to bot_a. With the extra room under the channel gone as well, the cell is
back to 20926 um2 (22725 um2 with the strap at 14.5 um). Moving the floating levels around (bot_b first, sum second,
or top_a second and sum last) only traded sum to bot_a against sum to bot_b (0.50 to 0.72 fF each), so it was not
kept.

At tt run 27 gives +0.18, +0.07, +1.27 and -1.01 mV, and at the slow corner +0.15, +0.18, +1.05 and -0.86 mV. Run 31
gives +0.33, +0.26, +1.41 and -0.78 mV at tt and +0.26, +0.32, +1.15 and -0.68 mV at the slow corner.

With 30 mismatch samples run 31's core_offset band is +1.44 to +1.85 mV at the fast corner, +1.25 to +1.56 mV at tt
and +1.02 to +1.27 mV at the slow corner, always from carry_a. carry_b stays between -1.46 and -0.64 mV and the
plain offsets between +0.16 and +0.53 mV in every sample.

The schematic lacks the drawing's negative offset, so the trim lifts it by about 1.5 mV at the fast corner, and its
B reads most because B's PMOS is the wider one. Run 31 missed cds_offset on the schematic there (offset_b, band
+1.57 to +2.05 mV). Since the schematic's offset_b and the drawing's carry_b move together with the two widths,
while the drawing's carry_a must stay the worst read, run 32 moves 0.04 um from B's PMOS to A's. The schematic
(merframe.toml, fast, no mismatch) then reads +1.21, +1.62, +1.27 and +1.02 mV (offset_a, offset_b, carry_a,
carry_b). With 30 mismatch samples run 32's core_offset band at the fast corner is +1.51 to +1.92 mV, again always from
carry_a (carry_b -1.56 to -1.19 mV), and the schematic's cds_offset band there is +1.43 to +1.91 mV (offset_b).
Without mismatch run 32 gives +0.38, +0.18, +1.46 and -0.86 mV at tt and +0.30, +0.26, +1.19 and -0.75 mV at the
slow corner. Its 30-sample core_offset bands are +1.30 to +1.61 mV at tt and +1.06 to +1.31 mV at the slow corner
(signoff sim of merframe_core.toml with 30 samples), and the schematic's cds_offset bands are +0.98 to +1.28 mV
at tt and +0.69 to +0.96 mV at the slow corner (signoff sim of merframe.toml with 30 samples).

A hand transient of the schematic at the fast corner (A captured at VREF + 0.18 V, B at VREF - 0.18 V, then 160 us
of hold with the amplifier in reset) gives a droop of the held difference of -0.55 mV with run 31's new switches and
-0.56 mV with the old ones, so the wider PMOS leaves the four-frame hold as it was.

These figures come from signoff sim of the offset bench on merframe_core.toml without mismatch (runs 21 to 32, and
tt and slow for runs 27, 31 and 32), with 30 samples for the bands, and from signoff sim of the offset bench on
merframe.toml for the schematic (run 31 with 30 samples at the fast corner, run 32 without and with mismatch). The
split of run 20 and the deletions come from ngspice runs of the deck that signoff sim wrote for run 20 at the fast
corner, with measures of the memory voltages added to its control block. The couplings were summed from each
variant's extracted netlist (signoff run of merframe_core.toml with only drc, lvs and pex, which passed for every
row above).
