Second stage on the 1 pF unit pulls the low-pass corner down
============================================================

Moving Cin2 and Cf2 from the 100 fF unit to the 1 pF unit (5 units and 1 unit) left the stage's own corner
within 3 % of where it was, but the channel's lpf fell from 8.0 kHz to 6.4 kHz at tt (a hand copy of the gain
bench with the first-cut preamplifier). The cause is the preamplifier, not the stage. OUT1 now
drives 5 pF through Cin2 instead of 0.5 pF, and the preamplifier's own pole drops from about 20 kHz to about
12 kHz (estimated from the stage and channel corners as two real poles), so it takes part in the corner.

We fixed it by centring CL2 on the channel rather than on the stage. CL2 went from 68.8u to 53.4u (about
4.3 pF), which sets the stage alone near 13 kHz and the channel at 7.98 kHz (tt), 7.58 kHz (ss, 1.08 V, 0 C,
cap_wcs) and 8.24 kHz (ff, 1.32 V, 70 C, cap_bcs). A later change to the preamplifier's bandwidth or to Cin2
moves the lpf row, so CL2 must be checked with the channel's gain bench, not with a stage bench alone.
