Read with the bottom plates switched and the top plates joined
==============================================================

This is a change to the architecture's sample-and-hold section, which joins the bottom plates on a floating node
and puts the new frame's memory facing the output. It needs review.

In the read that we now use, each memory's bottom plate is switched and its top plate joins the other memory's
top plate. The old memory's bottom plate goes to out, the new memory's bottom plate goes to sum, and the joined
top plates float between them. Charge conservation still gives OUT = OUTREF + V(X) - V(Y), so the transfer and
its sign are those of the architecture, and neither memory loses its charge.

The reason is the frame-to-frame error. In the architecture's read, the new memory's top plate is driven by out,
so after the read that node keeps the parasitic charge of the last OUT level, and the bottom plates keep the last
level of the join. On the offset bench at tt (0.3 pF memories, 0.35 V previous difference) the carry reads came
out at -27.7 and +22.3 mV. With the plates swapped the node that floats is the pair of top plates, whose charge
changes in a read by an amount that does not depend on the signal, and the same bench gave +1.65 and +0.75 mV
against offsets of +1.22 and +1.25 mV.

Two smaller changes come with it:

* The bottom plates sample on OUTREF instead of VREF, through transmission gates. The new memory's bottom plate
  then joins sum at the level it sampled on, and the Metal5 plate's parasitic adds no offset. On VREF, 9 fF of
  plate parasitic on each bottom node moved the offset by about +1.3 mV (+0.91 mV against -0.43 mV at tt). The held difference does not
  depend on the reference, because both memories use the same one.
* Each memory is 1 pF (three 1/3 pF units). This is the fallback that the architecture allows, and it is 10 %
  of the second stage's 10 pF load instead of 3 %, so the memory kick and the low-pass corner must be checked
  again on the whole-channel benches.

The figures come from hand runs of the offset bench at tt on the schematic, with the cell's wire estimates.
