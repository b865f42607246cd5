Records on the model
====================

Records too long for CI run on the real-number model with the sequencer's RTL in Icarus, through
``make model-records``. The model's parameters are the committed include from the model bench's block
simulations at the typical corner, and each capture adds the kT/C of a 1 pF memory at 27 C (64.6 uV), a
stated figure rather than a simulation. The model describes the channel just after a reset and leaves out
the summing nodes' drift, so these records hold for that state only. The figures below come from one run of
that target on the sequencer and model of this commit.

Production test
---------------

The tester's sequence ran at TEST_IN levels of VREF ± 10, 20, 30 and 40 mV, each with its zero frame in
either memory. The gain is the difference of the results at +L and −L divided by 2L times Ctest/Cin.

.. list-table::
   :header-rows: 1

   * - Level (mV)
     - Zero frame in A
     - Zero frame in B
   * - 10
     - −0.21 %
     - −0.06 %
   * - 20
     - −0.30 %
     - −0.21 %
   * - 30
     - −0.12 %
     - −0.13 %
   * - 40
     - −0.11 %
     - −0.10 %

Every figure is the error against the model's midband gain (541.2). The spread comes from the memories'
kT/C, which weighs most at the smallest level, and the bias of about −0.1 % from the high-pass droop over
the four-frame hold. The same procedure on transistors (testmode bench) reads within 0.6 % at every corner.

Spectrum of the frame differences
---------------------------------

2048 frame differences of a 1 mVpp tone at 1013.18 Hz (83 cycles in the record, so no window is needed) give
a frame gain of 54.62 dB against 54.67 dB at midband, once the first difference's 2 sin(πf/fs) is divided
out. Everything else in the record is 92.4 uVrms at OUT, which is the kT/C of two captures, 0.17 uVrms
referred to the input, and the tone stands 54.4 dB above it.

Not recorded
------------

The gain and linearity over the full input range were not recorded, because the model has no range limit
at OUT1, OUT2 or OUT yet and would show a straight line. The fullscale bench's figures on transistors are
in the datasheet instead.
