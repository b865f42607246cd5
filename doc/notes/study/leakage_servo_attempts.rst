Leakage servo cells: attempts 49 onward
=======================================

Every attempt ran at tt (27 C, 1.2 V), ss (0 C, 1.08 V) and ff (70 C, 1.32 V), schematic, no mismatch,
4 s with amp_rst held for 1 s, servo_hold released 20 us after it, a 2 ms acquire phase and gmin=1e-15, on
block decks run by hand that were not kept in the repository (the names below are those decks' file names).
"Peak" is the largest error from 10 ms after the acquire phase to 4 s, "end" the error at 4 s. The
preamplifier's error is OUT1 against 1.05 x VREF of the ideal deck (attempt 45 kept its ideal VCVS), from
attempt 49 on against the real VOUT1. Attempt 45, rerun on the same decks, gave peaks +18.9, +11.1 and
-39.4 mV.

49. ``a49.sp``: first product cells. Trim tail of 200 pA (one 0.15u/400u finger on vbase) shared by the
    trim finger, a balance finger drained into pos (in place of the matched 20 pA sink) and eight spill
    fingers to VREF; vsl from an NMOS diode; pc diode at 10 nA; all bias from a 250 nA ib_servo sink;
    VOUT1 from a single-stage 5T buffer with a 21-segment divider. Peaks +14.7, +5.2, -19.1 mV; end
    +14.5, +5.0, -10.5 mV. VOUT1 ends 33, 28 and 43 mV below 1.05 VREF: the buffer supplies about 80 nA
    from an input imbalance. Failure.
50. ``a50.sp``: VOUT1 from a two-stage buffer (5T into an NMOS common source, 4 pF Miller capacitor with a
    648 kOhm zero resistor). VOUT1 within -0.4, -0.3 and -1.4 mV of 1.05 VREF. Peaks +16.8, +5.7,
    -7.3 mV; end +16.8, +5.6, -7.0 mV. Servo bias and one servo take 1.09, 0.94 and 1.25 uA.
51. ``s1.sp``: the second stage (Cin2 5 x 1 pF, Cf2 1 pF, OTA sizes of cells/second_stage.sp, its
    pseudo-resistor kept) with the servo on neg2, spill 18. Aborted: the pseudo-resistor's floating
    stack nodes hold the step near 10 us with gmin=1e-15, 0.27 s simulated in 10 minutes. Failure of
    the deck, not of the circuit.
52. ``s2.sp``: as 51 without the pseudo-resistor (the servo is neg2's DC path). Trim carries 3.9, 1.5 and
    11.3 pA. Peaks +37.1, +108/-129 (ringing near 0.5 Hz), -4.5 mV. At ss the acquire phase ends with g
    at -38 of the -51 mV it needs, because the trim's transconductance at 1.5 pA is only about 50 pS.
    Failure.
53. ``s2_38_14.1.sp``: spill 38 (trim centre 5 pA). Peaks +22.5, +96.8/-91.2, -5.4 mV. Failure.
54. ``s2_38_8.2.sp``: spill 38, C2a 0.1 pF (acquire gain 20 instead of 6.7). Peaks +10.8/-5.2, +31.6,
    +20.7 mV. Failure at ss.
55. ``s2_18_8.2.sp``: spill 18, C2a 0.1 pF. Peaks -106, -28.7, -12.1 mV. Failure.
56. ``s2_38_8.2_115.5.sp``: spill 38, C2a 0.1 pF, C2b 20 pF (normal-mode gain C1/C2 0.1). Peaks +9.8,
    +16.6, -8.5 mV; end +9.8, +3.7, -5.2 mV. Goal met.
57. ``s2_38_14.1_115.5.sp``: as 56 with C2a 0.3 pF. Peaks +14.5, +69.8, -7.3 mV. Failure at ss.
58. ``s2_38_8.2_81.6.sp``: as 56 with C2b 10 pF. Peaks +9.8, +13.7, -7.5 mV. Goal met, but its normal-mode
    crossover at ff is twice that of 56, so 56 is kept.
59. ``a51p.sp``, ``a51m.sp``: attempt 50 with +11 pA and -11 pA into neg. +11 pA: peaks +16.6, +19.6, -8.3 mV.
    -11 pA: peaks +17.1, +21.4, +11.6 mV. The trim settles within the acquire phase (g moves about 15 and
    23 mV), so OUT1 moves by at most 16 mV from its steady level.
60. ``a52p.sp``, ``a52m.sp``: as 59 with C2a 0.1 pF on the preamplifier. +11 pA: peaks +16.6/-29.6, -12.6,
    -21.8 mV. -11 pA: -78.3, -137, -4.4 mV. Failure; the preamplifier keeps 0.3 pF.
61. ``s3.sp``: attempt 56 with its own supply branches and the saturation margin (PSP vsat, vds - vdss) of
    every current source printed. Same figures as 56. Thin margins: pc sink +14 mV at ss, sense tail
    +41 mV at ss, sense mirror output +7 mV at ff.
62. ``a53.sp``, ``s4.sp``: cascodes 8u/1u and pc diode 1.6u/1u (half the density), which lifts pc. Kept.
63. ``a55p.sp``, ``a55m.sp``: attempt 62 with +11 pA and -11 pA into neg. +11 pA: peaks +16.3, +19.6, -8.4 mV.
    -11 pA: peaks +20.2, +22.1, +10.8 mV.
64. ``preamp_servo_loop.sp`` (``./loop.sh preamp_servo``, nodesets from the 4 s run of
    ``preamp_servo_state.sp``, break of 1e20 H and 1 F at the trim gate): normal mode crosses at 2.43, 2.24
    and 2.76 Hz with 83.6, 84.3 and 97.5 degrees of margin. The break carries -6.4, -0.5 and -90 fA.
65. The same for the second stage of attempt 56: 1.99 Hz and 72.4 degrees, 0.84 Hz and 59.9 degrees,
    5.19 Hz and 76.4 degrees. Short at ss, and the ff crossover is above the 5 Hz hpf limit.
66. ``v1state.sp``, ``v1ac.sp``: second stage with C1 3 pF, C2a 0.1 pF, C2b 40 pF, spill 38. Peaks -13.1,
    -5.5, +7.7 mV. Normal mode 1.49 Hz and 74.3 degrees, 0.62 Hz and 62.5 degrees, 3.89 Hz and
    77.9 degrees. Kept.
67. ``v2state.sp``: C2b 30 pF, C1 2 pF. Peaks +10.2, +21.4, -5.2 mV; 66, 52 and 71 degrees. Failure.
68. ``a570.sp``, ``a57p.sp``, ``a57m.sp``: preamplifier with C2b 60 pF to lower its crossover. No extra
    current: peaks +17.1, +7.6, -7.1 mV; +11 pA: +38.7, +55.1, +17.4 mV; -11 pA: +17.1, +20.5, +7.3 mV.
    The heavier parked capacitor slows the acquire phase. Failure.
69. ``preamp_servo_acqloop.sp``, ``stage2_servo_acqloop.sp``: loop gain in the acquire mode (acquire high,
    same nodesets). Preamplifier 263, 245 and 265 Hz with 65.5, 64.2 and 71.8 degrees. Second stage
    (attempt 66) 237, 117 and 424 Hz with 43.2, 56.1 and 36.3 degrees.
70. ``v3state.sp``: second stage with C2a 0.15 pF. Peaks -7.4, +24.9, +13.2 mV; acquire mode 52, 65 and
    43 degrees. Failure.
71. ``v4state.sp``: C2a 0.2 pF. Peaks +9.8, +44.7, +15.3 mV; acquire mode 60, 70 and 49 degrees. Failure.
72. ``v5state.sp``: attempt 56 again with its acquire loop. Acquire mode 63, 73 and 54 degrees, normal
    mode as in 65.
73. ``v6state.sp``: C2a 0.15 pF, C2b 20 pF. Peaks +9.8, +38.0, -5.1 mV; acquire mode 71, 76 and 63
    degrees. Failure at ss.
74. ``s6a.sp``: a 0.15u/300u PMOS feed from the PMOS reference into neg2 (in the deck), spill 18, to lift the
    trim's operating current. The feed gives 9.5, 4.5 and 22.9 pA, so it tracks the leakage and the
    trim still spans 5.9 to 34.2 pA. Peaks +9.5, -52.5, -5.8 mV. Not kept.
75. ``w1state.sp``: second-stage sense pair 0.3u/0.5u on a 200 nA tail (``leakage_servo_sense.sp``, run
    folder only). Peaks -340, -403, -73 mV. Failure.
76. ``a58.sp``, ``s7.sp``, ``a58plus11.sp``, ``a58minus11.sp``: sense mirror and vn diode of two 0.3u/10u fingers
    (25 nA a finger) instead of five, which raises vn and puts the mirror's output device in saturation
    at ff (margin +21 mV, was -13 mV). Preamplifier peaks +17.4, +5.1, -6.7 mV; +11 pA +16.5, +19.9,
    -7.3 mV; -11 pA +17.2, +15.9, -11.1 mV. Second stage -14.5, -14.7, -7.9 mV. Normal-mode loops
    83.6, 84.3, 97.1 degrees (preamplifier) and 74, 63, 78 degrees (second stage); acquire mode 65, 63,
    64 degrees and 41, 54, 30 degrees. Kept; these are the committed cells.
77. ``v7state.sp`` (cells of 76): second stage with C1 1.5 pF, C2a 0.1 pF, C2b 20 pF (normal-mode ratio of
    66 on a lighter g node). Peaks +10.3, +33.1, -6.2 mV; normal mode 62, 48 and 68 degrees; acquire
    mode 68, 73 and 54 degrees. Failure.
78. ``v8state.sp``: C1 2 pF, C2a 0.1 pF, C2b 27 pF. Peaks +10.0, +13.5, -13.6 mV; normal mode 68, 54 and
    72 degrees; acquire mode 57, 68 and 42 degrees. Failure on both margins at one corner each.
79. Final runs of the committed cells (``final_*.out``, ``preamp_servo_loop.out``,
    ``stage2_servo_loop.out``, ``w_*_acqloop``): the figures of 76. Preamplifier normal mode 2.45, 2.26 and
    2.92 Hz with 83.6, 84.3 and 97.1 degrees (break -4.4, -0.3 and -67 fA), acquire mode 268, 249 and
    321 Hz with 65, 63 and 64 degrees. Second stage (attempt 66 capacitors) normal mode 1.50, 0.62 and
    3.96 Hz with 74.4, 62.6 and 78.0 degrees (break -4.1, -0.5 and -44 fA), acquire mode 242, 121 and
    444 Hz with 41, 54 and 30 degrees.
