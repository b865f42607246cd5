Bottom-plate switches at the slow corner
========================================

With the bottom plates moved to OUTREF and the memories at 1 pF, the minimum NMOS bottom-plate switch no longer
settled at ss, 1.08 V and 0 C. Its gate has only 0.54 V over a source at OUTREF, so the bottom plate was still
15 mV off when the memory captured, and the offset bench read 227.6 mV for a 0.36 V difference and -131.5 mV in
carry_a. Adding a 0.15 um PMOS made it 303.7 mV and -13.8 mV. The top-plate T-switch was slow for the same reason.
The bottom plates now have 0.6 um transmission gates and the T-switches 0.5 um gates, and the same bench gives
359.2 mV and -0.39 mV. Their charge lands on a plate held at a fixed level, so the wider gates add a constant to
both memories and not to the difference.

These figures come from hand runs of the offset bench at the slow corner on the schematic without mismatch.
