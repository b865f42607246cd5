Crossings
=========

Sign-off runs every bench at three corners, which pair slow transistors with the low supply and the cold end
and fast ones with the high supply and the hot end. The crossings pair them the other way, and put the
passives at their extremes against typical transistors. We ran each block's shortest bench there once by
hand with ``make crossings`` on the schematic, without mismatch. The passive corners come from
mk/crossings.toml, which adds two corners to the sign-off configuration.

The continuous path is judged by the gain bench, the feedback amplifiers by the loops bench and the core by
the offset bench. The whole channel's shortest bench is the power bench, which runs the channel with its
sequencer from reset through the 2 ms acquire phase to the first capture, about 13 minutes a crossing; it was
run once at each crossing with ``signoff sim mk/crossings.toml power`` (schematic, no mismatch).

Continuous path and loops
-------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - High-pass (Hz)
     - Low-pass (kHz)
     - Phase margins, preamp / stage 2 / CDS (deg)
   * - ss, 1.08 V, 70 C
     - 54.42
     - 0.67
     - 6.61
     - 92.2 / 93.6 / 86.7
   * - ff, 1.32 V, 0 C
     - 54.60
     - 4.57
     - 9.25
     - 94.3 / 94.0 / 88.1
   * - ff, 1.08 V, 70 C
     - 53.14
     - 30.3
     - 8.22
     - 98.8 / 93.4 / 88.3
   * - tt, passives bcs
     - 54.40
     - 1.86
     - 8.72
     - 92.0 / 94.0 / 88.0
   * - tt, passives wcs
     - 54.61
     - 1.28
     - 7.40
     - 95.2 / 93.0 / 87.8

At ff, 1.08 V and 70 C the high-pass corner is 30 Hz against the 5 Hz row, because the input pair's gate
leakage conductance sets it there, as at the fast corner (20.5 Hz). The leakage servos are the planned fix,
so this case stays listed. The gain at that crossing (53.14 dB) keeps only 0.14 dB of margin.

A first run, with CL2 and the VREF and OUTREF filters still drawn as runs of 0.1 pF units, found no
operating point for the loops bench at typical transistors with wcs passives (singular matrix on the bias
filter nodes). With one sized capacitor for each, the same case converges and gives the figures above.

Core
----

.. list-table::
   :header-rows: 1

   * - Crossing
     - Offsets A / B (mV)
     - Carry reads A / B (mV)
     - Range (mV)
   * - ss, 1.08 V, 70 C
     - −0.49 / −0.46
     - −0.19 / −0.54
     - +359.8 / −359.3
   * - ff, 1.32 V, 0 C
     - −0.37 / −0.33
     - −0.36 / −0.71
     - +360.9 / −361.0
   * - ff, 1.08 V, 70 C
     - −0.25 / −0.30
     - +0.18 / −0.57
     - +359.7 / −359.2
   * - tt, passives bcs
     - −0.44 / −0.43
     - −0.31 / −0.52
     - +360.7 / −360.5
   * - tt, passives wcs
     - −0.36 / −0.36
     - −0.26 / −0.43
     - +360.4 / −360.2

The core holds the offset row at every crossing, with the carry read after a negative difference the worst
as at the sign-off corners. These runs include the core's wire and plate estimates.

Whole channel
-------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Analog supply current (uA)
     - Power (uW)
     - First capture (ms after reset)
   * - ss, 1.08 V, 70 C
     - 18.17
     - 20.71
     - 2.130
   * - ff, 1.32 V, 0 C
     - 18.94
     - 26.32
     - 2.130
   * - ff, 1.08 V, 70 C
     - 18.88
     - 21.47
     - 2.130
   * - tt, passives bcs
     - 18.55
     - 23.45
     - 2.130
   * - tt, passives wcs
     - 18.50
     - 23.40
     - 2.130

The channel comes out of reset, runs its acquire phase and captures on time at every crossing, and its power
stays near a quarter of the 100 uW row. The power bench does not read the frames, so the frame gain at the
crossings is still open.
