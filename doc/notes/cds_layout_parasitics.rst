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
bot_b). Run 4 is the one drawn now. With 30 mismatch samples its core_offset band (mean and 3 sigma of the worst read)
is -4.28 to -3.80 mV at tt, -3.60 to -3.21 mV at the slow corner and -5.62 to -5.00 mV at the fast corner, always
from carry_b, while offset_a and offset_b stay between -0.86 and 0 mV. Its floating nodes still carry 40 to 100 fF to ground and about 1 fF to out each, from the columns of the
switches between them. While OUT sits 0.36 V away from its reset level, the charge through those couplings and the
amplifier's finite gain (about 52 dB, limited by the folding sinks at the edge of saturation) moves the new memory,
which then carries it into the next read. Deleting the four couplings between inn or sum and out or the bottom
plates (4 fF in all) from the extracted netlist brought the carry reads at tt to +1.84 and -2.79 mV, and deleting
every coupling of the top plates to +2.78 and -3.56 mV, so no single coupling is the cause.

The next layout must keep the floating nodes local: each memory's switches beside its units, sum and inn wired
between the offset-storage capacitor and the amplifier without crossing the channel, and out kept away from both.

These figures come from signoff sim of the offset bench on merframe_core.toml without mismatch, from signoff run
of merframe_core.toml for the 30-sample bands, and from hand runs of its extracted netlist with couplings deleted.
